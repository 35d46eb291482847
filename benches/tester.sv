`timescale 1ns / 1ps

module tester (
    input  logic clk,
    input  logic rst_n,
    input  logic valid,
    input  logic read_cell,
    output logic strobe,
    output logic read_done
);

    localparam int CONVERT_CYCLES = 30;
    localparam int STROBE_CYCLES  = 5;
    localparam int DONE_CYCLES    = 4;

    typedef enum logic [1:0] {IDLE, CONVERT, SAMPLE, DONE} phase_t;

    phase_t     phase;
    logic [5:0] count;
    logic       last_cell;   // cell of the last read
    logic       last_valid;  // last_cell is meaningful

    // A new read starts on a held cell that is not the one just read, so the
    // tester never reads the same event twice while the mux catches up.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            phase      <= IDLE;
            count      <= '0;
            last_cell  <= 1'b0;
            last_valid <= 1'b0;
            strobe     <= 1'b0;
            read_done  <= 1'b0;
        end else begin
            case (phase)
                IDLE:
                    if (!valid)
                        last_valid <= 1'b0;
                    else if (!last_valid || read_cell != last_cell) begin
                        phase <= CONVERT;
                        count <= '0;
                    end

                CONVERT:
                    if (!valid)
                        phase <= IDLE;
                    else if (count == 6'(CONVERT_CYCLES - 1)) begin
                        phase  <= SAMPLE;
                        count  <= '0;
                        strobe <= 1'b1;
                    end else
                        count <= count + 1'b1;

                SAMPLE:
                    if (count == 6'(STROBE_CYCLES - 1)) begin
                        phase     <= DONE;
                        count     <= '0;
                        strobe    <= 1'b0;
                        read_done <= 1'b1;
                        last_cell <= read_cell;
                        last_valid <= 1'b1;
                    end else
                        count <= count + 1'b1;

                DONE:
                    if (count == 6'(DONE_CYCLES - 1)) begin
                        phase     <= IDLE;
                        count     <= '0;
                        read_done <= 1'b0;
                    end else
                        count <= count + 1'b1;
            endcase
        end

endmodule
