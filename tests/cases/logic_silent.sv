// A bench that ends without its figure.
module logic_silent;
    initial $finish;
endmodule
