// Start-up search of the CapDAC code.
// From the MSB down, each trial bit is set, the integrators are reset for one cycle and the
// modulator runs 16 cycles. Two cascaded counters weight d_0 .. d_15 by 16 down to 1, and the bit
// is kept when the weighted count shows CX - CZ above minus half an LSB. DONE rises with the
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

    typedef enum logic [1:0] {IDLE, RELEASE, WAIT, COUNT} state_t;

    state_t     state;
    logic [2:0] bit_index;
    logic [3:0] cycle;
    logic [4:0] ones;
    logic [7:0] weighted;
    logic       bs_used;
    logic       finished;

    // Each bit is read at the rising edge that ends the phase 2 it steered, so the count holds
    // exactly the bits that the driver used. d_n is read at the (n + 2)th rising edge after
    // INT_RST falls, and counted at the falling edge after that.
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N)
            bs_used <= 1'b0;
        else
            bs_used <= BS;
    end

    // next values of the cascaded counters with this cycle's bit
    logic [4:0] ones_next;
    logic [7:0] weighted_next;
    logic       keep;
    logic [7:0] code_decided;
    assign ones_next     = ones + {4'd0, bs_used};
    assign weighted_next = weighted + {3'd0, ones_next};
    assign keep          = weighted_next >= KEEP_MIN;

    always_comb begin
        code_decided = CODE;
        code_decided[bit_index] = keep;
    end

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
            finished  <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    if (START && !finished) begin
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
                    state    <= WAIT;
                end

                // d_0 is read at the next rising edge
                WAIT: state <= COUNT;

                COUNT: begin
                    ones     <= ones_next;
                    weighted <= weighted_next;
                    cycle    <= cycle + 4'd1;

                    // The next trial's reset overlaps the last count: the integrators reset
                    // at the rising edge where d_15 is read.
                    if (cycle == 4'd14 && bit_index != 3'd0) begin
                        CODE[bit_index - 1] <= 1'b1;
                        INT_RST             <= 1'b1;
                    end

                    if (cycle == 4'd15) begin
                        CODE[bit_index] <= keep;
                        cycle           <= 4'd0;
                        ones            <= 5'd0;
                        weighted        <= 8'd0;
                        if (bit_index == 3'd0) begin
                            DONE     <= 1'b1;
                            RANGE    <= (code_decided == 8'd0) || (code_decided == 8'hff);
                            finished <= 1'b1;
                            state    <= IDLE;
                        end else begin
                            bit_index <= bit_index - 3'd1;
                            INT_RST   <= 1'b0;
                            state     <= WAIT;
                        end
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
