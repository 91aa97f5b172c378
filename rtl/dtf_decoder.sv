// dtf5 code decoder
module dtf_decoder (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [2:0] code1,
    input  logic [2:0] code2,
    input  logic [2:0] code3,
    input  logic [2:0] code4,
    input  logic [2:0] code5,
    input  logic [2:0] term,
    input  logic       test_en,
    input  logic [2:0] test_sel,
    output logic [2:0] steer1,
    output logic [2:0] steer2,
    output logic [2:0] steer3,
    output logic [2:0] steer4,
    output logic [2:0] steer5,
    output logic [2:0] term_set
);

    // Keep a tap's code unless test mode selects another tap
    function automatic logic [2:0] kept(input logic [2:0] code, input logic [2:0] position);
        return (test_en && test_sel != position) ? 3'd0 : code;
    endfunction

    // Register every output, so that the cells see flop edges and never a decode glitch
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            steer1   <= 3'd0;
            steer2   <= 3'd0;
            steer3   <= 3'd0;
            steer4   <= 3'd0;
            steer5   <= 3'd0;
            term_set <= 3'd0;
        end else begin
            steer1   <= kept(code1, 3'd1);
            steer2   <= kept(code2, 3'd2);
            steer3   <= kept(code3, 3'd3);
            steer4   <= kept(code4, 3'd4);
            steer5   <= kept(code5, 3'd5);
            term_set <= term;
        end
    end

endmodule
