// dtf5 decoder for co-simulation
`timescale 1ps / 1ps

// ngspice's d_cosim takes one input and one output vector, the first node of each
// list on the most significant bit, so the ports are packed in that order.
module dtf_decoder_cosim (
    input  logic [23:0] pins,
    output logic [17:0] steer
);

    logic       clk;
    logic       rst_n;
    logic [2:0] code1, code2, code3, code4, code5;
    logic [2:0] term;
    logic       test_en;
    logic [2:0] test_sel;
    logic [2:0] steer1, steer2, steer3, steer4, steer5;
    logic [2:0] term_set;

    assign {clk, rst_n, code1, code2, code3, code4, code5, term, test_en, test_sel} = pins;
    assign steer = {steer1, steer2, steer3, steer4, steer5, term_set};

    dtf_decoder decoder (
        .clk, .rst_n, .code1, .code2, .code3, .code4, .code5, .term, .test_en, .test_sel,
        .steer1, .steer2, .steer3, .steer4, .steer5, .term_set
    );

endmodule
