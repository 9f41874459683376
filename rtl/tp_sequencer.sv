module tp_sequencer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        wake,
    input  logic [3:0]  challenge,
    input  logic        q,
    output logic        en,
    output logic        eq,
    output logic        latch_clk,
    output logic [15:0] row_sel,
    output logic [15:0] col_sel_n,
    output logic        dout,
    output logic        dout_valid,
    output logic        busy
);

    localparam int BIT_CYCLES = 20;
    localparam int FIRST_EQ_CYCLES = 5;
    localparam int NEXT_EQ_CYCLES = 2;
    localparam int LATCH_CYCLE = 19;
    localparam int POWER_DOWN = 16 * BIT_CYCLES;
    localparam int LAST_CYCLE = POWER_DOWN + 16;

    // wake synchroniser and edge detector
    logic wake_meta, wake_sync, wake_last, armed;
    logic start;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            wake_meta <= 1'b0;
            wake_sync <= 1'b0;
            wake_last <= 1'b0;
            armed     <= 1'b0;
        end else begin
            wake_meta <= wake;
            wake_sync <= wake_meta;
            wake_last <= wake_sync;
            if (!wake_sync)
                armed <= 1'b1;
        end
    end

    assign start = armed && wake_sync && !wake_last && !busy;

    // cycle count of one read
    logic [8:0]  cycle;
    logic [3:0]  row;
    logic [15:0] bits;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            busy  <= 1'b0;
            cycle <= '0;
            row   <= '0;
        end else if (start) begin
            busy  <= 1'b1;
            cycle <= '0;
            row   <= challenge;
        end else if (busy) begin
            if (cycle == LAST_CYCLE[8:0])
                busy <= 1'b0;
            cycle <= cycle + 9'd1;
        end
    end

    // analog controls, registered from the next cycle
    logic [8:0] next_cycle;
    logic       next_active;
    logic [4:0] next_phase;
    logic [3:0] next_column;

    assign next_cycle  = start ? 9'd0 : cycle + 9'd1;
    assign next_active = (start || (busy && cycle != LAST_CYCLE[8:0])) && next_cycle < POWER_DOWN[8:0];
    assign next_phase  = 5'(next_cycle % 9'(BIT_CYCLES));
    assign next_column = 4'(next_cycle / 9'(BIT_CYCLES));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en        <= 1'b0;
            eq        <= 1'b0;
            latch_clk <= 1'b0;
            row_sel   <= '0;
            col_sel_n <= '1;
        end else begin
            en        <= next_active;
            eq        <= next_active && (next_column == 4'd0 ? next_phase < 5'(FIRST_EQ_CYCLES)
                                                             : next_phase < 5'(NEXT_EQ_CYCLES));
            latch_clk <= next_active && next_phase == LATCH_CYCLE[4:0];
            row_sel   <= next_active ? 16'(1) << (start ? challenge : row) : '0;
            col_sel_n <= next_active ? ~(16'(1) << next_column) : '1;
        end
    end

    // response capture and shift-out
    logic [3:0] shift_index;

    assign shift_index = 4'(cycle - 9'(POWER_DOWN));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            bits       <= '0;
            dout       <= 1'b0;
            dout_valid <= 1'b0;
        end else begin
            if (start)
                bits <= '0;
            else if (latch_clk)
                bits[4'(cycle / 9'(BIT_CYCLES))] <= q;

            if (busy && cycle >= POWER_DOWN[8:0] && cycle < LAST_CYCLE[8:0]) begin
                dout_valid <= 1'b1;
                dout       <= bits[shift_index];
            end else begin
                dout_valid <= 1'b0;
                dout       <= 1'b0;
            end
        end
    end

endmodule
