# logic capture edge on the word change

## Symptom

On the byte model, words of some DQs were captured inside their change window, and the alignment step
failed with every DQ named.

## Cause

The capture edge was chosen as if the demux loaded its word when `wclk_rx` rises. The demux changes its
word several strobe cycles later, close to half a period at both rates (4.3 ns at full speed and 8.1 ns
at half speed in the byte model with the typical block parameters), so a load counted in the first
quarter took the falling edge just as the word changed.

## Fix

The word capture counts the load two quarters after the quarter that `wclk_rx` gives (`LOAD_LAG` in
`rtl/byte_ctrl.sv`). The capture edge then stays clear of the change for any delay from `wclk_rx` to the
change between a quarter and three quarters of a period, 0.2 ns inside either end, at both rates. A lag
of one quarter holds only up to half a period, which left 0.4 ns at full speed with an earlier demux
timing of the model. If you change the demux so that the word moves against `wclk_rx`, check this range
first.
