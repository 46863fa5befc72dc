saver_biquad noise: output noise of the low-pass, dynamic range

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
* contributors at 1 MHz, listed by the post script
noise v(hout) isig dec 1 1meg 1meg 1
print all > contributors.txt
.endc
.end
