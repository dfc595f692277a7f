# demux sub-sheets missing outside the project root

## Symptom

The demux netlist held lines such as `x1 - demux_tinv IS MISSING !!!!` and no devices for them, and xschem ended with a non-zero exit code.

## Cause

The demux sheet places its sub-sheets (flop, TSPC flop, gates, word latch) from `cells/demux/`. xschem looks up a relative symbol path in its library path and then in the working directory, not in the folder of the sheet that uses it. Started from another folder, it found none of them.

## Fix

The sheet names each sub-sheet as `cells/demux/NAME.sym`, so run xschem and `make cells` from the project root, as the Makefile does. Open the sheet with `xschem cells/demux.sch` from the root as well, or the symbols show as missing boxes.
