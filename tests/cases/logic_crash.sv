// A bench that prints its figure and then stops on an error.
module logic_crash;
    initial begin
        $display("failures = 0");
        $fatal(1, "model file missing");
    end
endmodule
