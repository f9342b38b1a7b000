// Known answer for the logic bench script: three failed checks.
module logic_known_failures;
    initial begin
        $display("FAIL example at 1.000 us: one");
        $display("failures = 3");
        $finish;
    end
endmodule
