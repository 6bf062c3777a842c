* source-follower peak detector on both tank nodes
.subckt peak_det vdd vss outp outn det bleed fast clear

* followers, 4 um2 of gate each for about 2.7 mV of vgs mismatch, 19 fF on the tank at the crest
* and 5 fF between crests
xmfp vdd outp det vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmfn vdd outn det vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* hold, 2 pF against a 3 uA bleed falls 1.5 mV/ns with 0.6 mV ripple
xchold det vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* hold cleared while disabled
* the tank idles near vdd, so an uncleared hold starts 0.6 V above the knee level
* and the bleed would need 400 ns to bring it down
xmclr det clear vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bleed only while the code moves
xmbsw det fast bleed vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends peak_det
