// Testbench that reports two unknown outputs
module unknown_testbench;
    initial begin
        $display("unknown_outputs = 2");
        $finish;
    end
endmodule
