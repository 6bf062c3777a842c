.subckt strongarm vdd vss inp inn clk out outb
.param wi=5 li=0.5 wt=2 lt=0.15 wln=2 lln=0.5 wlp=2 llp=0.15 wr=1 lr=0.15
xtail tail clk vss vss sky130_fd_pr__nfet_01v8 w={wt} l={lt} ad={wt*0.29} as={wt*0.29} pd={2*(wt+0.29)} ps={2*(wt+0.29)}
xinp1 dp inp tail vss sky130_fd_pr__nfet_01v8 w={wi} l={li} ad={wi*0.29} as={wi*0.29} pd={2*(wi+0.29)} ps={2*(wi+0.29)}
xinn1 dn inn tail vss sky130_fd_pr__nfet_01v8 w={wi} l={li} ad={wi*0.29} as={wi*0.29} pd={2*(wi+0.29)} ps={2*(wi+0.29)}
xinn2 dn inn tail vss sky130_fd_pr__nfet_01v8 w={wi} l={li} ad={wi*0.29} as={wi*0.29} pd={2*(wi+0.29)} ps={2*(wi+0.29)}
xinp2 dp inp tail vss sky130_fd_pr__nfet_01v8 w={wi} l={li} ad={wi*0.29} as={wi*0.29} pd={2*(wi+0.29)} ps={2*(wi+0.29)}
xlnp lp ln dp vss sky130_fd_pr__nfet_01v8 w={wln} l={lln} ad={wln*0.29} as={wln*0.29} pd={2*(wln+0.29)} ps={2*(wln+0.29)}
xlnn ln lp dn vss sky130_fd_pr__nfet_01v8 w={wln} l={lln} ad={wln*0.29} as={wln*0.29} pd={2*(wln+0.29)} ps={2*(wln+0.29)}
xlpp lp ln vdd vdd sky130_fd_pr__pfet_01v8 w={wlp} l={llp} ad={wlp*0.29} as={wlp*0.29} pd={2*(wlp+0.29)} ps={2*(wlp+0.29)}
xlpn ln lp vdd vdd sky130_fd_pr__pfet_01v8 w={wlp} l={llp} ad={wlp*0.29} as={wlp*0.29} pd={2*(wlp+0.29)} ps={2*(wlp+0.29)}
xrlp lp clk vdd vdd sky130_fd_pr__pfet_01v8 w={wr} l={lr} ad={wr*0.29} as={wr*0.29} pd={2*(wr+0.29)} ps={2*(wr+0.29)}
xrln ln clk vdd vdd sky130_fd_pr__pfet_01v8 w={wr} l={lr} ad={wr*0.29} as={wr*0.29} pd={2*(wr+0.29)} ps={2*(wr+0.29)}
xrdp dp clk vdd vdd sky130_fd_pr__pfet_01v8 w={wr} l={lr} ad={wr*0.29} as={wr*0.29} pd={2*(wr+0.29)} ps={2*(wr+0.29)}
xrdn dn clk vdd vdd sky130_fd_pr__pfet_01v8 w={wr} l={lr} ad={wr*0.29} as={wr*0.29} pd={2*(wr+0.29)} ps={2*(wr+0.29)}
xsp1 out lp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsp2 out outb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsn1 out lp sout vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsn2 sout outb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xrp1 outb ln vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xrp2 outb out vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xrn1 outb ln soutb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xrn2 soutb out vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends strongarm
