// regtap calibration and code control

module regtap_ctrl (
    input  logic        clk,
    input  logic        en,
    input  logic        supply_ok,
    input  logic [9:0]  code,
    input  logic        cmp_out,
    output logic [31:0] sel,
    output logic [4:0]  fine,
    output logic [6:0]  trim,
    output logic        swap,
    output logic        cmp_clk,
    output logic        cmp_en,
    output logic        pwr_en,
    output logic        ready,
    output logic        cal_sat
);

    localparam int WaitCycles  = 16;
    localparam int ReadyCycles = 4;
    localparam logic [9:0] MidCode  = 10'd512;
    // Reset parks the string at code 0, whose tap is VSS, where the buffer's
    // power-down pull holds the DAC node, so the pull draws nothing from VREF.
    localparam logic [9:0] ResetCode = 10'd0;
    localparam logic [5:0] MidTrim  = 6'd32;
    localparam logic [6:0] MidTrimHalf = {MidTrim, 1'b0};

    typedef enum logic [2:0] {
        Wait,
        SearchA,
        SearchB,
        Average,
        Run
    } state_t;

    // reset synchroniser
    // Assert at once when en or supply_ok falls, release two edges later, so
    // that a supply drop or an enable pulse restarts calibration.
    logic reset_n_async;
    logic [1:0] reset_sync;
    logic reset_n;

    assign reset_n_async = en & supply_ok;

    always_ff @(posedge clk or negedge reset_n_async) begin
        if (!reset_n_async) reset_sync <= 2'b00;
        else                reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // sequence registers
    state_t     state;
    logic [4:0] count;
    logic [2:0] bit_index;
    logic       strobe_phase;
    logic [5:0] trial;
    logic [5:0] result_a;
    logic [2:0] ready_count;

    // trial bit for the current step
    logic [5:0] bit_mask;
    assign bit_mask = 6'b1 << bit_index;

    // comparator decision: keep the bit while VOUT is below VREF
    logic keep_bit;
    assign keep_bit = (state == SearchB) ? cmp_out : ~cmp_out;

    // trial after this decision
    logic [5:0] decided;
    assign decided = keep_bit ? trial : trial & ~bit_mask;

    // average in half steps
    // Each search ends half a step low on average, so A + B + 1 half steps
    // lands in the middle of the interval that holds the crossing. The sum
    // runs from 1 to 127 and cannot wrap.
    logic [6:0] average;
    assign average = {1'b0, result_a} + {1'b0, trial} + 7'd1;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state        <= Wait;
            count        <= '0;
            bit_index    <= 3'd5;
            strobe_phase <= 1'b0;
            trial        <= MidTrim;
            result_a     <= '0;
            trim         <= MidTrimHalf;
            swap         <= 1'b0;
            cmp_clk      <= 1'b0;
            cmp_en       <= 1'b0;
            pwr_en       <= 1'b0;
            cal_sat      <= 1'b0;
            sel          <= 32'd1 << ResetCode[9:5];
            fine         <= ResetCode[4:0];
            ready_count  <= '0;
            ready        <= 1'b0;
        end else begin
            pwr_en <= 1'b1;

            case (state)
                // power-up wait at the middle trim code
                Wait: begin
                    cmp_en <= 1'b1;
                    sel    <= 32'd1 << MidCode[9:5];
                    fine   <= MidCode[4:0];
                    if (count == WaitCycles - 1) begin
                        state        <= SearchA;
                        count        <= '0;
                        bit_index    <= 3'd5;
                        strobe_phase <= 1'b0;
                        trial        <= MidTrim;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                // two swapped searches, two cycles a bit
                SearchA, SearchB: begin
                    if (!strobe_phase) begin
                        cmp_clk      <= 1'b1;
                        strobe_phase <= 1'b1;
                    end else begin
                        cmp_clk      <= 1'b0;
                        strobe_phase <= 1'b0;
                        if (bit_index == 3'd0) begin
                            if (state == SearchA) begin
                                result_a  <= decided;
                                state     <= SearchB;
                                swap      <= 1'b1;
                                bit_index <= 3'd5;
                                trial     <= MidTrim;
                                trim      <= MidTrimHalf;
                            end else begin
                                trial <= decided;
                                state <= Average;
                            end
                        end else begin
                            trial     <= decided | (bit_mask >> 1);
                            trim      <= {decided | (bit_mask >> 1), 1'b0};
                            bit_index <= bit_index - 1'b1;
                        end
                    end
                end

                // apply the average and hand over to the user code
                Average: begin
                    trim    <= average;
                    cal_sat <= (result_a == 6'd0) || (result_a == 6'd63) ||
                               (trial == 6'd0) || (trial == 6'd63);
                    swap    <= 1'b0;
                    cmp_en  <= 1'b0;
                    state   <= Run;
                end

                // Register the decode, so that every select comes straight from a flop.
                Run: begin
                    sel  <= 32'd1 << code[9:5];
                    fine <= code[4:0];
                    if (ready_count == ReadyCycles - 1) ready <= 1'b1;
                    else                                ready_count <= ready_count + 1'b1;
                end

                default: state <= Wait;
            endcase
        end
    end

endmodule
