// Testbench that does not compile
module garbled_testbench;
    initial begin
        $display("failures = 0")
    end
endmodule
