# Slicer design

The slicer is a StrongARM comparator with an NMOS input pair (nfet_01v8_lvt, W = 2 µm) on a clocked tail. It evaluates while clk is high and resets while clk is low. A second pair of the same size on the same tail sets the threshold. Its gates (ap, an) sit on two 11 kΩ res_high_po legs around the input common mode cm, which two 100 kΩ res_xhigh_po legs sense from inp and inn. The DAC sources a code current into one leg and sinks the same current from the other, so ap − an = 2·I·R and the threshold follows ap − an at every corner and input common mode between 1.0 and 1.35 V. Each StrongARM output drives one inverter, so the latch state never loads op and on unequally. The output stage pulls q and qn down from the first inverters and up from a second pair, and a weak keeper holds them through reset.

## Ports

| Port | Direction | Use |
|---|---|---|
| inp, inn | in | CTLE outputs, 1.0 to 1.35 V common mode |
| clk | in | evaluate while high, reset while low |
| q, qn | out | decision, held through reset |
| thr7 | in | sign, 1 for a positive threshold |
| thr6 .. thr0 | in | magnitude, binary |
| nbias | in | dac bias (diode-connected W = 4 µm, L = 1 µm at 20 µA) |
| vdd, vss | supply | |

q is 1 when v(inp) − v(inn) exceeds the threshold at the rising clock edge.

## Threshold DAC

The DAC has a source array of PMOS units (pfet_01v8_lvt, W = 0.42 µm, L = 2 µm) and a sink array of NMOS units (nfet_01v8, W = 0.42 µm, L = 1 µm), each of 127 units in binary bits of 1 to 64 units. Every unit has its own switch finger, so each unit sees the same drops. The source array sums into node s, which the sign switches send to ap or an, and the sink array sums into kk, which reaches the other leg through R5 and a transmission gate. Each array hangs on a diode that carries a fixed current from nbias: 30 µA into 112 source units and 21 µA into 88 sink units, about 0.24 to 0.27 µA a unit. The unit lengths are set by matching (note "Slicer DAC unit matching"). The diode gates therefore come back from idle at a rate that does not depend on the code. MIM capacitors of 100 fF on ap and an and 200 fF on cm hold these nodes against the clock kick of the threshold pair.

The step is set by the res_high_po legs (5.3 kΩ) and the unit current. It is 2.81 mV at typical, 3.12 mV at slow and 2.48 mV at fast, averaged over the full range. The note "Slicer DAC range and wake" gives the history and the crossed corners.

## Results

The slicer design bench (`benches/slicer.sp`) drives the inputs from a 1 kΩ source with 30 fF for the other slicers and the wire, loads q and qn with 10 fF each and clocks at 800 MHz with 30 ps edges. `benches/slicer_dac.sp` checks the order of all 255 codes from the operating point of ap − an. Both run with `ngspice -b DECK HEADER build/cells/slicer.spice`.

| Figure | Typical | Slow | Fast | Budget |
|---|---|---|---|---|
| Clock to q or qn at ±10 mV, worst of 1.0 and 1.35 V common mode (ps) | 219 | 284 | 166 | ≤ 300 at slow |
| DAC step, average over ±127 (mV) | 2.81 | 3.12 | 2.48 | ≤ 4 |
| DAC step near code 0, codes −2 to +2 (mV) | 2.89 | 3.23 | 2.69 | ≤ 4 |
| DAC step at 1.0 / 1.35 V common mode (mV) | 3.14 / 2.63 | 3.85 / 2.79 | 2.58 / 2.40 | ≤ 4 |
| Threshold at code ±127 (mV) | ±356.9 | ±396.1 | ±314.4 | ≥ ±200 |
| Threshold at code 0 (mV) | −0.27 | −0.09 | −0.46 | |
| Static step ap − an over all codes, min / max (mV) | 2.55 / 2.75 | 2.76 / 3.17 | 2.33 / 2.47 | monotonic |
| Threshold shift with the previous decision (mV) | 0.10 | 0.15 | 0.12 | |
| Input capacitance at 800 MHz, reset / evaluate (fF) | 2.5 / 4.0 | 2.8 / 4.2 | 2.4 / 3.9 | ≤ 10 |
| Clock pin capacitance, reset / evaluate (fF) | 12 / 15 | 12 / 15 | 12 / 15 | |
| Supply power at 800 MHz, decision toggling, code 0 / 127 (µW) | 292 / 300 | 277 / 282 | 316 / 323 | 500 a slicer |

The sampled codes (0, ±1, ±2, ±32, ±64, ±127) are monotonic at every corner, and the static sweep of ap − an rises at every one of the 255 codes at every corner. Nominal models only, so the offset at code 0 is the systematic one. The trim bench covers mismatch. The supply power excludes the clock pin, which the clock buffers drive, and includes the 56 µA that the DAC's diodes draw at every code. The figures come from `benches/slicer.sp` and `benches/slicer_dac.sp` run with ngspice on the longer units, through the corner headers that `signoff sim` wrote for the bias bench.

## Threshold per code at the typical corner

Thresholds in mV for codes 0 to 127 (thr7 = 1). A code with thr7 = 0 gives the same magnitude with a negative sign. The values are ap − an from the static sweep at typical, scaled by the ratio of the measured threshold to ap − an at the sampled codes (1.02 to 1.10, interpolated in code). The systematic offset at code 0 is left out. The table was taken with the shorter DAC units of the note "Slicer DAC range and wake". With the present units the design bench's thresholds at the sampled codes lie within 3.2 mV of it (356.9 mV at code 127 against 353.7 mV).

| code | +0 | +1 | +2 | +3 | +4 | +5 | +6 | +7 |
|---|---|---|---|---|---|---|---|---|
| 0 | 0.0 | 3.1 | 5.9 | 8.8 | 11.7 | 14.6 | 17.5 | 20.4 |
| 8 | 23.3 | 26.2 | 29.1 | 31.9 | 34.8 | 37.7 | 40.5 | 43.3 |
| 16 | 46.2 | 49.0 | 51.8 | 54.6 | 57.4 | 60.2 | 63.0 | 65.8 |
| 24 | 68.6 | 71.4 | 74.2 | 76.9 | 79.7 | 82.4 | 85.1 | 87.9 |
| 32 | 90.6 | 93.4 | 96.2 | 99.1 | 101.9 | 104.7 | 107.5 | 110.3 |
| 40 | 113.1 | 116.0 | 118.8 | 121.6 | 124.4 | 127.2 | 130.0 | 132.8 |
| 48 | 135.6 | 138.4 | 141.1 | 143.9 | 146.7 | 149.5 | 152.3 | 155.1 |
| 56 | 157.8 | 160.6 | 163.4 | 166.1 | 168.9 | 171.6 | 174.4 | 177.2 |
| 64 | 179.9 | 182.7 | 185.5 | 188.3 | 191.0 | 193.8 | 196.6 | 199.4 |
| 72 | 202.1 | 204.9 | 207.7 | 210.4 | 213.2 | 216.0 | 218.8 | 221.5 |
| 80 | 224.3 | 227.0 | 229.8 | 232.6 | 235.3 | 238.1 | 240.9 | 243.6 |
| 88 | 246.4 | 249.1 | 251.9 | 254.7 | 257.4 | 260.2 | 262.9 | 265.7 |
| 96 | 268.5 | 271.2 | 274.0 | 276.7 | 279.5 | 282.2 | 285.0 | 287.7 |
| 104 | 290.5 | 293.3 | 296.0 | 298.8 | 301.5 | 304.3 | 307.0 | 309.8 |
| 112 | 312.5 | 315.3 | 318.0 | 320.8 | 323.5 | 326.3 | 329.0 | 331.8 |
| 120 | 334.5 | 337.3 | 340.0 | 342.7 | 345.5 | 348.2 | 351.0 | 353.7 |
