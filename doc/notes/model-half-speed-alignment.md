# Half-speed alignment at the fast corner

## Symptom

At the fast corner the half-speed training on the byte model ended in failure code 7 (no alignment within
sixteen tries), so the model bench printed no latency, error or bit figure at fast. The full-speed training
passed. Run again with `tb/train.py` on the fast block parameters, the training failed the same way, and the
bench's capture check flagged every DQ: the registered words were random, while the settled words were
rotations of the alignment pattern.

## Cause

The fault was in the testbench `tb/byte_tb.sv`, not in the logic, the model or the block parameters. The bench
schedules the unsettled bits of each word at the change instant less the half-width of the change, and it took
that difference in 16-bit unsigned arithmetic. After the third slip of the alignment step the demux changed its
word 59 ps after the rising word clock edge, inside its 79 ps half-width, so the difference wrapped to 65.5 ns.
The bench then wrote random bits three half-speed periods later, 5.5 ns into a period, where they stayed until
the next word settled and the falling-edge capture took them. Every retry saw the same random words, so the step
never found the pattern. At full speed and at the other corners the change never came that close to the edge.

## Fix

The bench converts each field to real before it takes the sum or the difference. The half-speed training at
fast then passes with no capture error and a smallest capture margin of 4.9 ns, and the logic bench still
prints 0 failures.

The search also showed that the model took the half-speed word clocks from full-speed timing against clkf
rising edges, which put `wclk_rx` 0.625 ns early at fast and 0.625 ns late at typical. The demux's ring steps
on clkf falling edges, so the demux deck now also times the word clocks against the last falling edge, which
holds at both rates. This did not cause the failure, because the capture edge tolerates a quarter of a period.
