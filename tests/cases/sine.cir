differential sine of 0.8 V peak at 2.4 GHz, written by wrdata
vp outp 0 sin(0.9 0.4 2.4g 0 0 30)
vn outn 0 sin(0.9 -0.4 2.4g 0 0 30)
rp outp 0 1k
rn outn 0 1k
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 40p 5n 0 40p
wrdata sine.txt v(outp) v(outn)
.endc
.end
