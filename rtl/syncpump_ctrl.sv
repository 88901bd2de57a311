// sissyncpump sequencing and trim register
`timescale 1ns/1ps

module syncpump_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic [4:0] trim_in,
    input  logic       trim_load,
    input  logic [1:0] test_mode,
    input  logic       edge_mode,
    output logic       active,
    output logic       hold,
    output logic [4:0] trim,
    output logic       test_up,
    output logic       test_dn,
    output logic       edge_rising
);

    localparam logic [4:0] TRIM_RESET = 5'd16;
    localparam logic [1:0] WAKE_WAIT = 2'd3;

    logic [1:0] en_sync;
    logic [2:0] mode_sync0;
    logic [2:0] mode_sync1;
    logic [2:0] mode_last;
    logic [2:0] mode_kept;
    logic [2:0] mode;
    logic [1:0] wait_count;
    logic       awake;
    logic       hold_release;
    logic       in_test;
    logic [4:0] trim_waiting;
    logic       load_waiting;

    // synchronise the asynchronous inputs
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en_sync    <= 2'b00;
            mode_sync0 <= 3'b000;
            mode_sync1 <= 3'b000;
        end else begin
            en_sync    <= {en_sync[0], en};
            mode_sync0 <= {edge_mode, test_mode};
            mode_sync1 <= mode_sync0;
        end
    end

    // agree on the mode bits
    // Bits that change together can pass their synchronisers a clock apart. The mode follows only
    // two equal successive samples, so such a change never shows a third mode.
    assign mode = (mode_sync1 == mode_last) ? mode_sync1 : mode_kept;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            mode_last <= 3'b000;
            mode_kept <= 3'b000;
        end else begin
            mode_last <= mode_sync1;
            mode_kept <= mode;
        end
    end

    // test steering keeps the macro in standby
    assign in_test = |mode[1:0];
    assign awake = en_sync[1] && !in_test;

    // end of the wake wait
    assign hold_release = awake && active && hold && wait_count == WAKE_WAIT;

    // wake: active first, hold released four clocks later; sleep: hold first
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            active     <= 1'b0;
            hold       <= 1'b1;
            wait_count <= 2'd0;
        end else if (awake) begin
            active <= 1'b1;
            if (active && hold)
                wait_count <= wait_count + 2'd1;
            if (hold_release)
                hold <= 1'b0;
        end else begin
            hold       <= 1'b1;
            wait_count <= 2'd0;
            if (hold)
                active <= 1'b0;
        end
    end

    // test steering only from standby, edge mode while hold is high
    // The edge mode also loads during the wake wait, so that edge_mode written or strapped with en is
    // taken. It never loads on the edge at which hold falls, because the release latch may pass that
    // fall at once and a clock-select change then could clock a flip-flop.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            test_up     <= 1'b0;
            test_dn     <= 1'b0;
            edge_rising <= 1'b0;
        end else begin
            test_up <= mode[0] && hold && !active;
            test_dn <= mode[1] && hold && !active;
            if (hold && !hold_release)
                edge_rising <= mode[2];
        end
    end

    // trim register
    // A load while hold is low waits for the next standby.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            trim         <= TRIM_RESET;
            trim_waiting <= TRIM_RESET;
            load_waiting <= 1'b0;
        end else begin
            if (trim_load)
                trim_waiting <= trim_in;
            if (hold) begin
                load_waiting <= 1'b0;
                if (trim_load)
                    trim <= trim_in;
                else if (load_waiting)
                    trim <= trim_waiting;
            end else if (trim_load) begin
                load_waiting <= 1'b1;
            end
        end
    end

endmodule
