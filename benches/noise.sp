saver_biquad noise: output noise of the low-pass, dynamic range and the budget by block

.include filter.spice
.param vdd=1.8
isig 0 src dc 0 ac 1
* 1 V/A readout of the low-pass current for .noise
hout hout 0 vslp 1

.control
op
ac dec 40 1k 10meg
let h = i(vslp)
set wr_singlescale
set wr_vecnames
wrdata ac.txt h
noise v(hout) isig dec 40 10k 2.2meg
setplot noise1
wrdata noise.txt onoise_spectrum

* budget: each device integrated over the row's band, and its density at three points
noise v(hout) isig dec 20 10k 2meg 1
print all > budget_total.txt
noise v(hout) isig dec 1 10k 10k 1
print all > budget_10k.txt
noise v(hout) isig dec 1 100k 100k 1
print all > budget_100k.txt
noise v(hout) isig dec 1 1meg 1meg 1
print all > contributors.txt
.endc
.end
