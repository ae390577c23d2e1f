// stb_clock: the benches' 1 MHz clock, first rising edge at FIRST ns
`timescale 1ns/1ps
module stb_clock #(parameter real FIRST = 500.0) (output logic clk);
    initial begin
        clk = 1'b0;
        #(FIRST);
        forever begin
            clk = 1'b1;
            #500 clk = 1'b0;
            #500;
        end
    end
endmodule
