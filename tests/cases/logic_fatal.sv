// Testbench that stops on a fatal error
module fatal_stop;
    initial begin
        $display("logic: checks = 21300");
        $fatal(1, "logic: stopped");
    end
endmodule
