# Model search windows after the DAC and bank changes

## Symptom

After the slicer DAC was widened and the replica bank was rescaled, the model bench stopped at the slow corner before any training, twice (schematic, `signoff sim signoff/slice.toml model --corner slow`). First `slicer_threshold` reported that the trip point of slicer 4 lay at the edge of its search window. With that mended, `replica` reported that a node never reached 63.2 % of its way. Typical and fast ran through.

## Cause

Both decks searched a window sized for the old cells. The threshold deck looked for each anchor's trip point within ±30 mV of the static DAC voltage. With the wider DAC the trip at code −127 lies about 30 mV beyond the static voltage at slow (−403.3 against −373.4 mV). The replica deck timed each charge over 20 ns halves of its drive. With the rescaled bank the half-mode time constant at code 31 and slow is about 20 ns, so the node had not reached 63.2 % before the drive turned.

## Fix

The threshold window is ±60 mV with one more bisection step, which keeps its resolution at 0.12 mV. The replica drive halves are 60 ns long. With both changes the slow model bench runs through and prints every row (idle exit 80 ns, read latency 24.13 ns), and the clean-clone CI run printed every model row at every corner.
