* DQ read slice
* pad, termination, CTLE, four slicers with their DACs, DFE selection and demux
.subckt dq_slice pad vref nbias_ctle nbias_dac clk clkb clkf
+ preset2 preset1 preset0 half cap4 cap3 cap2 cap1 cap0 en odt_n
+ tep7 tep6 tep5 tep4 tep3 tep2 tep1 tep0 ten7 ten6 ten5 ten4 ten3 ten2 ten1 ten0
+ top7 top6 top5 top4 top3 top2 top1 top0 ton7 ton6 ton5 ton4 ton3 ton2 ton1 ton0
+ force1 force0 slip swap rst_n
+ word15 word14 word13 word12 word11 word10 word9 word8
+ word7 word6 word5 word4 word3 word2 word1 word0 wclk_rx wclk_q
+ vdd vddq vterm vss

* pad and termination
xpad pad vddq vss pad_esd
xterm pad odt_n vterm term

* equaliser
xctle pad vref outp outn preset2 preset1 preset0 half cap4 cap3 cap2 cap1 cap0 nbias_ctle en vdd vss ctle

* even slicers on clk, odd slicers on clkb
xsep outp outn clk sep sepn tep7 tep6 tep5 tep4 tep3 tep2 tep1 tep0 nbias_dac vdd vss slicer
xsen outp outn clk sen senn ten7 ten6 ten5 ten4 ten3 ten2 ten1 ten0 nbias_dac vdd vss slicer
xsop outp outn clkb sop sopn top7 top6 top5 top4 top3 top2 top1 top0 nbias_dac vdd vss slicer
xson outp outn clkb son sonn ton7 ton6 ton5 ton4 ton3 ton2 ton1 ton0 nbias_dac vdd vss slicer

* route from the CTLE to the four slicers, 100 um estimated
croutep outp vss 20f
crouten outn vss 20f

* unrolled selection and retiming
xdfe sep sen sop son clk clkb force1 force0 de do vdd vss dfe_sel

* demux to the 16-bit word
xdemux de do clk clkb clkf slip swap rst_n
+ word15 word14 word13 word12 word11 word10 word9 word8
+ word7 word6 word5 word4 word3 word2 word1 word0 wclk_rx wclk_q vdd vss demux
.ends dq_slice
