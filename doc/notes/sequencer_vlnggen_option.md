# Verilator option passed through ngspice

## 1 Failure

A build that passed `--top-module sequencer_cosim` to vlnggen stopped with a Verilator error for a duplicate declaration of module `sequencer_cosim`.

## 2 Cause

ngspice reads options that start with `--` as its own and rejected `--top-module`. The wrapper was then read twice, most likely because the word `sequencer_cosim` that followed the option reached Verilator as a source name, which Verilator resolves to `sequencer_cosim.v`.

## 3 Fix

No Verilator option is passed. The wrapper is the only module that nothing instantiates, so Verilator selects it as the top module by itself.
