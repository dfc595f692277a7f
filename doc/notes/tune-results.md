# Tuning loop results

The figures below come from the tuning testbench (`benches/tune.sp`) on the schematic netlist of the replica, with the counter running in d_cosim, through `signoff sim signoff/slice.toml tune --corner NAME -j 2`. The codes are the frozen counter codes that the step measurement saw, and the code register held the same code in every run. The replica has comparators with W=2 L=0.3 latch nfets ("Replica comparator offset") and a bank of 16 fixed and 31 switched units of 3.45 µm ("Replica bank range").

| corner | code | RC at 100 MHz | code, half mode | RC at 50 MHz, half mode | run |
|---|---|---|---|---|---|
| typical | 13 | 4.636 ns | 12 | 9.139 ns | out-typ |
| slow | 5 | 4.727 ns | 4 | 9.091 ns | out-sf |
| fast | 24 | 4.426 ns | 23 | 9.020 ns | out-sf |

The five mismatch samples of replica_rc_mismatch (typical, fixed seeds 1 to 5, mismatch in every device of the replica) locked at codes 13, 13, 13, 12 and 12 and gave RC from 4.497 ns to 4.627 ns at 100 MHz (half mode 8.862 ns to 9.155 ns). The threshold tap moved by −2.2 mV to −1.0 mV from resistor mismatch in these samples.

## Duty runs

`make tune-duty` runs the same testbench at the typical corner with the word clock at 49.5% and at 50.5% duty, and with the threshold of both comparators raised by a current into the reference tap. The tap moved by 9.7 mV, which stands for the 10 mV offset budget in the direction that lowers the lock. These runs are recorded here and hold no row. They were made with the first comparators and bank and have not been run again since.

| duty | code | RC at 100 MHz | code, half mode | RC at 50 MHz, half mode |
|---|---|---|---|---|
| 49.5% | 12 | 4.421 ns | 12 | 9.003 ns |
| 50.5% | 12 | 4.422 ns | 12 | 9.003 ns |

Both duty cycles lock on the same code, so the duty error cancels between the two decisions as intended. The offset moves the lock by one code (2.5%).

## Open items

The earlier bank reached code 2 at the slow corner and code 30 at the fast corner, and the comparator offset was estimated at 16 mV (1σ). Both are mended, as the notes "Replica bank range" and "Replica comparator offset" describe. The span of the time constant per code over the corners (2.0) is wider than the 0.71 to 1.33 spread of the kit's poly and MIM alone. The share of the transistor on-resistance in that spread has not been separated by simulation.

## Planted fault

`tests/faults/replica_bypass_select.patch` exchanges the half and half_b labels on the select pins of both replica legs. On a copy of the project with the patch applied (`make cells rtl`, then the tune bench at typical without samples, out-fault) the loop locked at code 3 and code 29 in half mode, with RC 6.274 ns at 100 MHz and 7.032 ns at 50 MHz, so replica_rc and replica_rc_half_speed are both missed.
