* wire loads between the leaves, from the floorplan's distances, as 1 um third metal of 0.094 fF/um
* (Magic's sky130A extraction rules: 12.37 aF/um2 of area and 40.99 aF/um of fringe on each edge)
* each net is summed from its first leaf to every other, a star, which is longer than a shared trunk
.subckt wires vss outp outn tail det vth ref pbias bleed
+ pweak codeb0 codeb1 codeb2 codeb3 codeb4 en_int fast_int clk_int clear vlogic clamp_lo cmp_int

* tank nodes, pair to pads, varactor, detector and the interface's holds
cwoutp outp vss 43.9f  $ 467 um from xcp: pads 50.6, varactor 77.3, peak_det 118.6, interface 220.6
cwoutn outn vss 47.0f  $ 500 um from xcp: pads 59.5, varactor 88.7, peak_det 131.3, interface 220.4

* tail node and the detection chain
cwtail tail vss 18.8f  $ 200 um from xcp: tail 83.1, threshold 116.8
cwdet det vss 6.2f  $ 66 um from peak_det: strongarm 65.6
cwvth vth vss 36.2f  $ 385 um from threshold: bias 329.3, strongarm 55.9

* bias and dac
cwref ref vss 8.7f  $ 93 um from tail_dac: tail 92.8
cwpbias pbias vss 3.2f  $ 34 um from bias: tail_dac 33.9
cwbleed bleed vss 27.7f  $ 295 um from bias: peak_det 295.2
cwpweak pweak vss 56.8f  $ 604 um from bias: threshold 604
cwcodeb0 codeb0 vss 25.3f  $ 269 um from interface: tail_dac 268.7
cwcodeb1 codeb1 vss 20.6f  $ 220 um from interface: tail_dac 219.6
cwcodeb2 codeb2 vss 16.0f  $ 171 um from interface: tail_dac 170.6
cwcodeb3 codeb3 vss 11.2f  $ 119 um from interface: tail_dac 119
cwcodeb4 codeb4 vss 5.8f  $ 62 um from interface: tail_dac 61.9

* controls and the clamped rail
cwen_int en_int vss 13.0f  $ 138 um from interface: tail 138.3
cwfast_int fast_int vss 26.9f  $ 286 um from interface: tail 158.5, peak_det 127.3
cwclk_int clk_int vss 14.4f  $ 153 um from interface: strongarm 153.3
cwclear clear vss 23.5f  $ 250 um from interface: peak_det 133.5, threshold 116.4
cwvlogic vlogic vss 31.7f  $ 338 um from rail: interface 63, strongarm 274.7
cwclamp_lo clamp_lo vss 1.8f  $ 19 um from rail: interface 19
cwcmp_int cmp_int vss 12.6f  $ 134 um from strongarm: interface 134.5

.ends wires
