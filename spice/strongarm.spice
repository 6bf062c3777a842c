* strongarm latch with nmos inputs and a nand sr latch
.subckt strongarm vdd vss inp inn clk out outb

* clocked tail, drawn as two 2 um halves, one in each half of the layout
xtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=9.16 ps=9.16

* input pair, two halves a side, each half drawn inp, inn, inn, inp for the common centroid
* lvt, because the nfet_01v8 pair sat in weak inversion at the ss knee's common mode near 0.7 V and
* decided about 40 ns after the strobe's edge, past the 30 ns that the logic allows
* 12 um a half, three times the area of 4 um, whose lvt mismatch gave 5.4 mV sigma of offset at tt
* each side has one half with its two drain strips outside and one with a single drain strip shared
xinp1 dp inp tail vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 nf=2 ad=3.48 as=1.74 pd=25.16 ps=12.58
xinn1 dn inn tail vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 nf=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xinn2 dn inn tail vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 nf=2 ad=3.48 as=1.74 pd=25.16 ps=12.58
xinp2 dp inp tail vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 nf=2 ad=1.74 as=1.74 pd=12.58 ps=12.58

* cross-coupled inverters, long enough that their mismatch divides down below the pair's
xlnp lp ln dp vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlnn ln lp dn vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlpp lp ln vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlpn ln lp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* precharge of both node pairs while clk is low
xplp lp clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpln ln clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdp dp clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdn dn clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* buffers, so the latch nodes see the same load whatever the last decision was
* the first stage trips low, so both sides never set the nand latch during the common-mode fall
xbp1 lpb lp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbn1 lpb lp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbp2 lnb ln vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbn2 lnb ln vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbp3 setb lpb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbn3 setb lpb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbp4 resetb lnb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbn4 resetb lnb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* nand sr latch, out set when lp falls
xsp1 out setb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsp2 out outb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsn1 out setb sset vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsn2 sset outb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xrp1 outb resetb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xrp2 outb out vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xrn1 outb resetb sreset vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xrn2 sreset out vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

.ends strongarm
