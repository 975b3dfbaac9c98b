// ----------------------------------------------------------------------------
// cosim_driver.sv  Reference and decisions into the integral path wrapper
// ----------------------------------------------------------------------------

`timescale 1ps/1ps

// Both inputs arrive inverted, as through the deck's kit inverters. The
// decisions alternate, or stay early for the first +held reference edges.
// The run ends after +last reference edges, 400 unless given.
module cosim_driver;

    logic [1:0]  din = 2'b11;
    logic [23:0] dout_high;
    logic [31:0] dout_middle;
    logic [31:0] dout_low;
    int          edges = 0;
    int          held  = 0;
    int          last  = 400;

    integral_path_cosim wrapper (.*);

    initial begin
        void'($value$plusargs("held=%d", held));
        void'($value$plusargs("last=%d", last));
        #1000;
        forever begin
            din[1] = 1'b0;
            #2000;
            din[1] = 1'b1;
            #2000;
        end
    end

    always @(negedge din[1]) begin
        #100;
        edges++;
        din[0] = (edges < held) ? 1'b0 : edges[0];
        if (edges == last) $finish;
    end

endmodule
