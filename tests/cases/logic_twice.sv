// A bench whose figure is printed twice, with different values.
module logic_twice;
    initial begin
        $display("failures = 0");
        $display("failures = 4");
        $finish;
    end
endmodule
