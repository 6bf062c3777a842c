* inversion-mode varactors on the tank nodes and the fixed mim bank
.subckt varactor outp outn vctrl vss

* gates on the tank, source and drain on vctrl, bulk at vss
* L 0.25 keeps the large-signal ratio near 2.3, which a 1.8 to 2.5 pF tank needs
* two devices a side because the kit bins end at 1000 um
xvp1 vctrl outp vctrl vss sky130_fd_pr__nfet_01v8 w=575 l=0.25 nf=23 ad=85.2 as=85.2 pd=594.3 ps=594.3
xvp2 vctrl outp vctrl vss sky130_fd_pr__nfet_01v8 w=575 l=0.25 nf=23 ad=85.2 as=85.2 pd=594.3 ps=594.3
xvn1 vctrl outn vctrl vss sky130_fd_pr__nfet_01v8 w=575 l=0.25 nf=23 ad=85.2 as=85.2 pd=594.3 ps=594.3
xvn2 vctrl outn vctrl vss sky130_fd_pr__nfet_01v8 w=575 l=0.25 nf=23 ad=85.2 as=85.2 pd=594.3 ps=594.3

* fixed bank, 0.85 pF differential, a little under half of the smallest tank
* sized on the extracted leaves, whose wiring adds fixed capacitance to the tank
* two plates turned opposite ways so each side sees one bottom plate
xcfix1 outp outn sky130_fd_pr__cap_mim_m3_1 w=14.4 l=14.4
xcfix2 outn outp sky130_fd_pr__cap_mim_m3_1 w=14.4 l=14.4

.ends varactor
