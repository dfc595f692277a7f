# Sampling advance of the comparators

## Symptom

In the first timing chain both comparator clocks were taken from the chain that drives the replicas, three inverter stages before the driver. The drivers switched 230 ps after the sampling edge at typical.

## Cause

The replica node still rises at about 0.1 mV/ps at the end of its half period, so each picosecond of advance lowers the sampled peak by 0.1 mV and the lock by about 0.027% of RC. A 230 ps advance with a comparator aperture near 30 ps costs about 5%.

## Fix

The drive now branches from the input stage beside the comparator clocks: n0 hangs on c1 next to ck, and n0b follows n0 as ckb follows ck. The drive lags the sampling edge by the skew between the two branches plus the driver delay, 73 ps (rise comparator) and 83 ps (fall comparator) at typical. The comparator's effective sampling instant, found by moving a 5 ps input step across the clock edge, is 32 ps after the clock edge at typical, 24 ps at fast and 44 ps at slow. Both branches are built from the same kind of inverters, so the drive delay and the aperture scale together over the corners. The remaining 40 ps to 50 ps of margin cost about 1.2% of RC, and the tuned RC at three corners shows it (see "Tuning loop results").
