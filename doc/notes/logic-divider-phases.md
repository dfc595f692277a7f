# logic loads spread over the word period

## Symptom

Before any search, the eight DQs reported load quarters all over the period, and DQs half a period from
the majority gave capture failures or counted errors at every strobe delay.

## Cause

Each DQ's demux divider leaves reset on its own phase, so the eight loads can lie up to seven strobe
cycles apart until word alignment, which comes last. One capture edge cannot serve loads that far apart.

## Fix

A grouping step runs right after tuning. It slips every DQ until its `wclk_rx` moves from the last into
the first quarter of the period, so all eight loads sit on one divider phase, clear of both capture
edges while the strobe delay is searched. Words are not marked valid until the loads are grouped. If you
see failure code 3 (capture) at the group step, a DQ's `wclk_rx` did not settle into one quarter within
ten tries.
