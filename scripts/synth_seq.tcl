# Wake-up sequencer to sky130_fd_sc_hd cells, default parameters.
# Run from the project root: TMPDIR=/tmp yosys -c scripts/synth_seq.tcl
yosys -import

set lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out build/saver_seq.v

# Keep to drive strength 1 (and 0) for the power-down leakage budget; clkinv_1 leaks
# more than inv_1. The lpflow cells carry supply pins that the macro does not have.
set dont_use {}
foreach pat {*_2 *_4 *_6 *_8 *_12 *_16 *lpflow* *probe* *dlclkp* *clkinv* *sparecell*} {
    lappend dont_use -dont_use $pat
}

read_liberty -lib $lib
read_slang rtl/saver_seq.sv
hierarchy -check -top saver_seq
synth -top saver_seq -flatten

# Clock gate to and2b_1, clk on B and pd on A_N. B drives only the NAND stage, so the
# running clock switches no internal node in power-down (nor2b would put clk through
# its input inverter). A temporary map file is used because Tcl mode has no here-documents.
select -set cg w:clk %co1 t:\$_ANDNOT_ %i
select -assert-count 1 @cg
set fh [file tempfile cgmap seq_cgmap.v]
puts $fh {module \$_ANDNOT_ (input A, input B, output Y);
  sky130_fd_sc_hd__and2b_1 _TECHMAP_REPLACE_ (.A_N(B), .B(A), .X(Y));
endmodule}
close $fh
try {
    techmap -map $cgmap @cg
} finally {
    file delete $cgmap
}

dfflibmap -liberty $lib {*}$dont_use
# One pd inverter for all reset pins
opt_merge
abc -liberty $lib {*}$dont_use
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge

# Clock path: clk reaches one and2b_1 on B, its A_N comes straight from pd, and its
# output reaches flip-flop CLK pins only. Any other structure stops the flow.
select -assert-count 1 w:clk %x1 c:* %i
select -set cg w:clk %co1:+\[B\] t:sky130_fd_sc_hd__and2b_1 %i
select -assert-count 1 @cg
select -assert-count 1 @cg w:pd %co1:+\[A_N\] %i
select -set gclk @cg %co1:+\[X\] w:* %i
select -assert-count 1 @gclk
select -set gload @gclk %co1:+\[CLK\] c:* %i
select -assert-none @gclk %x1 c:* %i @gload %d @cg %d
select -assert-none @gload t:sky130_fd_sc_hd__df* %d
select -assert-none t:sky130_fd_sc_hd__df* @gload %d
select -assert-none t:*dlclkp* t:*probe* t:*lpflow* t:*_lp*
select -assert-none t:\$*

check -assert
file mkdir build
tee -q -o build/saver_seq.stat stat -liberty $lib
write_verilog -noattr -noexpr -nohex -nodec $out
