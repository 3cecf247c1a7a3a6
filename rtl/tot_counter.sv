// Time-over-Threshold counter

`timescale 1ns / 1ps

module tot_counter (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       hit,
    output logic [3:0] tot,
    output logic       valid
);

    typedef enum logic [1:0] {IDLE, COUNT, CLEAR} state_t;

    state_t     state;
    logic       flag;
    logic       flag_clear;
    logic [1:0] flag_sync;
    logic [1:0] hit_sync;
    logic [3:0] count;
    logic       flag_reset_n;

    assign flag_reset_n = rst_n & ~flag_clear;

    // Catch the leading edge of hit, so a pulse shorter than a clock period still counts
    always_ff @(posedge hit or negedge flag_reset_n) begin
        if (!flag_reset_n)
            flag <= 1'b0;
        else
            flag <= 1'b1;
    end

    // Synchronise flag and hit
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            flag_sync <= 2'b00;
            hit_sync  <= 2'b00;
        end else begin
            flag_sync <= {flag_sync[0], flag};
            hit_sync  <= {hit_sync[0], hit};
        end
    end

    // Count clock periods while hit is high
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= IDLE;
            count      <= 4'd0;
            tot        <= 4'd0;
            valid      <= 1'b0;
            flag_clear <= 1'b0;
        end else begin
            valid <= 1'b0;
            case (state)
                IDLE: begin
                    if (flag_sync[1]) begin
                        state <= COUNT;
                        count <= 4'd1;
                    end
                end
                COUNT: begin
                    if (hit_sync[1]) begin
                        if (count != 4'd15)
                            count <= count + 4'd1;
                    end else begin
                        tot        <= count;
                        valid      <= 1'b1;
                        flag_clear <= 1'b1;
                        state      <= CLEAR;
                    end
                end
                // Hold the flag cleared until its synchroniser has emptied
                default: begin
                    if (!flag_sync[1]) begin
                        flag_clear <= 1'b0;
                        state      <= IDLE;
                    end
                end
            endcase
        end
    end

endmodule
