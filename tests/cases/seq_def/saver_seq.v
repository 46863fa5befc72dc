// Small gate netlist of the sequencer's ports, for the tests of scripts/seq_spice.py --def
module saver_seq (bias_en,
    bias_en_b,
    clamp,
    clamp_b,
    clk,
    pd,
    ready);
 output bias_en;
 output bias_en_b;
 output clamp;
 output clamp_b;
 input clk;
 input pd;
 output ready;

 sky130_fd_sc_hd__inv_1 _1_ (.A(pd),
    .Y(bias_en));
 sky130_fd_sc_hd__buf_1 _2_ (.A(pd),
    .X(bias_en_b));
 sky130_fd_sc_hd__buf_1 output3 (.A(clk),
    .X(clamp));
 sky130_fd_sc_hd__inv_1 _4_ (.A(clk),
    .Y(clamp_b));
 sky130_fd_sc_hd__buf_1 _5_ (.A(pd),
    .X(ready));
endmodule
