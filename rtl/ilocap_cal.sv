// Start-up search of the CapDAC code.
// From the MSB down, each trial bit is set, the integrators are reset for one cycle and the
// modulator runs 16 cycles. Two cascaded counters weight d_0 .. d_15 by 16 down to 1, and the bit
// is kept when the weighted count shows CX - CZ above minus half an LSB. DONE rises after the
// eighth decision, and RANGE flags a final code at either end of the CapDAC's span.
`timescale 1ns / 1ps

module ilocap_cal (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       START,
    input  logic       BS,
    output logic [7:0] CODE,
    output logic       INT_RST,
    output logic       DONE,
    output logic       RANGE
);

    // Weighted count 2S - 136 > -0.116 * 136 keeps the bit, so S >= 61.
    localparam logic [7:0] KEEP_MIN = 8'd61;

    typedef enum logic [1:0] {IDLE, RELEASE, COUNT, FINISHED} state_t;

    state_t     state;
    logic [2:0] bit_index;
    logic [3:0] cycle;
    logic [4:0] ones;
    logic [7:0] weighted;

    // next values of the cascaded counters with this cycle's bit
    logic [4:0] ones_next;
    logic [7:0] weighted_next;
    assign ones_next     = ones + {4'd0, BS};
    assign weighted_next = weighted + {3'd0, ones_next};

    // BS is sampled at the falling edge, where it is stable
    always_ff @(negedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            state     <= IDLE;
            bit_index <= 3'd7;
            cycle     <= 4'd0;
            ones      <= 5'd0;
            weighted  <= 8'd0;
            CODE      <= 8'd0;
            INT_RST   <= 1'b1;
            DONE      <= 1'b0;
            RANGE     <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    if (START) begin
                        CODE[7]   <= 1'b1;
                        bit_index <= 3'd7;
                        INT_RST   <= 1'b1;
                        state     <= RELEASE;
                    end
                end

                // the integrators have been reset for one cycle
                RELEASE: begin
                    INT_RST  <= 1'b0;
                    cycle    <= 4'd0;
                    ones     <= 5'd0;
                    weighted <= 8'd0;
                    state    <= COUNT;
                end

                COUNT: begin
                    ones     <= ones_next;
                    weighted <= weighted_next;
                    cycle    <= cycle + 4'd1;
                    if (cycle == 4'd15) begin
                        if (weighted_next < KEEP_MIN)
                            CODE[bit_index] <= 1'b0;
                        if (bit_index == 3'd0) begin
                            state <= FINISHED;
                        end else begin
                            bit_index           <= bit_index - 3'd1;
                            CODE[bit_index - 1] <= 1'b1;
                            INT_RST             <= 1'b1;
                            state               <= RELEASE;
                        end
                    end
                end

                FINISHED: begin
                    DONE  <= 1'b1;
                    RANGE <= (CODE == 8'd0) || (CODE == 8'hff);
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
