# vlnggen output name with SystemVerilog sources

## 1 Failure

The first build of the d_cosim library from `rtl/sequencer_cosim.sv` and `rtl/sequencer.sv` reported no error, but left a hidden file named `.so` and a work folder named `_obj_dir` instead of `sequencer_cosim.so`.

## 2 Cause

vlnggen takes the base name of its outputs from the first argument that ends in `.v`. Neither source ends in `.v`, so the base name stayed empty.

## 3 Fix

The `cosim` target links the wrapper into `build/rtl` as `sequencer_cosim.v` and passes that link first. Verilator parses it as SystemVerilog, which is its default language whatever the extension, and vlnggen then writes `build/rtl/sequencer_cosim.so`. The target ends with a test for that file, because ngspice exits with status 0 when the build inside the script fails.
