# ------------------------------------------------------------------------------
#  test_tables.py    generated tables against the sign-off rows
# ------------------------------------------------------------------------------

import importlib.util
import re
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
README = ROOT / "README.md"
DATASHEET = ROOT / "doc" / "datasheet.md"
CONFIGS = ("signoff/piazza_therm.toml", "signoff/bjt_core.toml", "signoff/resistors.toml")

_spec = importlib.util.spec_from_file_location("results", ROOT / "doc" / "results.py")
results = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(results)


class TableError(Exception):
    pass


# ------------------------------------------------------------------------------
#  Configurations
# ------------------------------------------------------------------------------

def read_toml(path):
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def spec_rows(*configs):
    """{name: about} of the [[spec]] rows of the configurations and of the files they include."""
    rows = {}
    for config in configs:
        own = read_toml(ROOT / config)
        parts = [own] + ([read_toml(ROOT / own["include"])] if "include" in own else [])
        for part in parts:
            for spec in part.get("spec", []):
                if spec["name"] in rows:
                    raise TableError(f"{config}: row {spec['name']} twice")
                rows[spec["name"]] = spec.get("about", spec["name"])
    if not rows:
        raise TableError(f"no [[spec]] row in {', '.join(configs)}")
    return rows


# ------------------------------------------------------------------------------
#  Tables
# ------------------------------------------------------------------------------
# The results table names each row in backticks at the start of its first
# cell. The datasheet names it by its parameter, and gives a row with several
# figures at a corner one line for each.

def table_lines(path, name, first):
    text = Path(path).read_text()
    start, end = results.start_marker(name), results.end_marker(name)
    if text.count(start) != 1 or text.count(end) != 1:
        raise TableError(f"{path}: needs exactly one line {start} and one line {end}")
    body = text.split(start)[1].split(end)[0]
    lines = [line for line in body.splitlines() if line.startswith("|")]
    if len(lines) < 2 or cells(lines[0])[0] != first or set(lines[1]) - set("|-: "):
        raise TableError(f"{path}: the {name} table has no header starting with {first}")
    return lines[2:]


def cells(line):
    return [cell.strip() for cell in line.strip().strip("|").split("|")]


def readme_rows(path):
    names = []
    for line in table_lines(path, "results", "Row"):
        match = re.match(r"`([^`]+)`", cells(line)[0])
        if not match:
            raise TableError(f"{path}: a line of the results table without its row's name: {line}")
        names.append(match[1])
    return names


def datasheet_rows(path, rows):
    """Names of the rows whose parameter the datasheet shows, and any other parameter as it stands."""
    names = {results.parameter({"about": about}): name for name, about in rows.items()}
    return [names.get(cells(line)[0], cells(line)[0])
            for line in table_lines(path, "characteristics", "Parameter")]


def compare(found, expected):
    """Rows of the table that no configuration has, and rows of the configurations that it lacks."""
    return sorted(set(found) - set(expected)), sorted(set(expected) - set(found))


def verdict(table, extra, missing):
    return f"{table}: rows in no configuration: {extra}; rows of the configurations missing: {missing}"


# ------------------------------------------------------------------------------
#  Documents
# ------------------------------------------------------------------------------

def test_readme_holds_the_configured_rows():
    extra, missing = compare(readme_rows(README), spec_rows(*CONFIGS))
    assert not extra and not missing, verdict("README.md results", extra, missing)


def test_datasheet_holds_the_configured_rows():
    rows = spec_rows(*CONFIGS)
    extra, missing = compare(datasheet_rows(DATASHEET, rows), rows)
    assert not extra and not missing, verdict("datasheet characteristics", extra, missing)


# ------------------------------------------------------------------------------
#  Cases
# ------------------------------------------------------------------------------

CASE_ROWS = ("tests/cases/tables_config.toml",)


def test_case_rows_read_with_their_include():
    assert sorted(spec_rows(*CASE_ROWS)) == ["current", "gain", "offset", "settling"]


def test_case_readme_reports_both():
    extra, missing = compare(readme_rows(CASES / "tables_readme.md"), spec_rows(*CASE_ROWS))
    assert (extra, missing) == (["drift"], ["current"])


def test_case_datasheet_reports_both():
    rows = spec_rows(*CASE_ROWS)
    extra, missing = compare(datasheet_rows(CASES / "tables_datasheet.md", rows), rows)
    assert (extra, missing) == (["Drift of the reading over 1000 h at 125 C"], ["settling"])


def test_case_line_without_name_fails(tmp_path):
    garbled = tmp_path / "README.md"
    garbled.write_text((CASES / "tables_readme.md").read_text().replace("| `offset`,", "| offset,"))
    with pytest.raises(TableError, match="without its row's name"):
        readme_rows(garbled)


def test_case_missing_marker_fails(tmp_path):
    bare = tmp_path / "README.md"
    bare.write_text((CASES / "tables_readme.md").read_text().replace(results.end_marker("results"), ""))
    with pytest.raises(TableError, match="needs exactly one line"):
        readme_rows(bare)


def test_case_missing_document_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        readme_rows(tmp_path / "README.md")


# ------------------------------------------------------------------------------
#  Placement of every configured row
# ------------------------------------------------------------------------------
# One figure (several where results.py labels several) at each corner of every
# row, with the per-period spreads in the bench logs, as a sign-off run leaves
# them. results.py must place each row in both tables, with a figure on each
# of its datasheet lines.

def write_run(folder, config):
    own = read_toml(ROOT / config)
    included = read_toml(ROOT / own["include"]) if "include" in own else {}
    corners = [corner["name"] for corner in included.get("corner", []) + own.get("corner", [])]
    lines = [",".join(results.HEADER)]
    for spec in included.get("spec", []) + own.get("spec", []):
        count = len(results.SEVERAL.get(spec["name"], ("",)))
        for corner in spec.get("corners", corners):
            where = f"{corner}, 3sigma of 30 samples" if "statistic" in spec else corner
            lines += [f"{spec['name']},\"{where}\",1.0,{spec.get('unit', '')},schematic"] * count
            if spec["name"] in results.SPREADS:
                bench, figure = results.SPREADS[spec["name"]]
                log = folder / bench / corner / "command.log"
                log.parent.mkdir(parents=True, exist_ok=True)
                with open(log, "a") as stream:
                    stream.write(f"{figure} = 0.01\n" * count)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "values.csv").write_text("\n".join(lines) + "\n")
    return folder / "values.csv"


def test_every_configured_row_is_placed(tmp_path):
    values = [write_run(tmp_path / Path(config).stem / "spec", config) for config in CONFIGS]
    readme = tmp_path / "README.md"
    datasheet = tmp_path / "datasheet.md"
    for path, name in ((readme, "results"), (datasheet, "characteristics")):
        path.write_text(f"{results.start_marker(name)}\n{results.end_marker(name)}\n")
    assert results.main([*map(str, values), "--readme", str(readme), "--datasheet", str(datasheet)]) == 0

    rows = spec_rows(*CONFIGS)
    assert compare(readme_rows(readme), rows) == ([], [])
    assert compare(datasheet_rows(datasheet, rows), rows) == ([], [])

    for line in table_lines(datasheet, "characteristics", "Parameter"):
        parameter, _, low, typical, high, *_, source = cells(line)
        assert low or typical or high, f"no figure on {line}"
        if parameter == results.parameter({"about": rows["model_nominal_accuracy"]}):
            assert source == "model"


def test_name_a_table_cannot_show_stops(tmp_path):
    (tmp_path / "cell.toml").write_text('[[corner]]\nname = "typical"\n\n'
                                        '[[spec]]\nname = "gain|db"\nfigure = "ac.gain_db"\nmin = 50\n')
    with pytest.raises(results.ResultsError, match="cannot show this name"):
        results.load_configs(tmp_path)


def test_shared_parameter_stops(tmp_path):
    (tmp_path / "cell.toml").write_text('[[corner]]\nname = "typical"\n\n'
                                        '[[spec]]\nname = "gain"\nfigure = "ac.gain_db"\nmin = 50\n'
                                        'about = "DC gain"\n\n'
                                        '[[spec]]\nname = "gain_slow"\nfigure = "ac.gain_db"\nmin = 50\n'
                                        'about = "dC gain"\n')
    with pytest.raises(results.ResultsError, match="same parameter"):
        results.load_configs(tmp_path)
