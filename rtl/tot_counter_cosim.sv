// ToT counter for d_cosim

`timescale 1ns / 1ps

module tot_counter_cosim (
    input  logic [2:0] in_bits,
    output logic [4:0] out_bits
);

    // Map one vector each way, because vlnggen reorders separate ports
    tot_counter counter (
        .clk   (in_bits[0]),
        .rst_n (in_bits[1]),
        .hit   (in_bits[2]),
        .tot   (out_bits[3:0]),
        .valid (out_bits[4])
    );

endmodule
