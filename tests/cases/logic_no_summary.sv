// Testbench that stops before its summary
module no_summary;
    initial begin
        $display("logic: idle");
        $finish;
    end
endmodule
