// Testbench that stops with an error after its figures
module fatal_testbench;
    initial begin
        $display("unknown_outputs = 0");
        $fatal(1, "stopped");
    end
endmodule
