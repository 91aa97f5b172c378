// Testbench that does not compile
module syntax_error;
    initial begin
        $display("logic: idle")
    end
endmodule
