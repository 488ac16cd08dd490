// Track-and-hold clock generator
`timescale 1ns/1ps

module tah_clock (
    input  wire        mclk,
    input  wire        rst_n,
    input  wire        run,
    output reg         trk,
    output reg         hld,
    output reg         ben,
    output reg  [11:0] count
);

    // Phase ticks within a sample
    localparam [3:0] HOLD_LAST   = 4'd5;
    localparam [3:0] TRACK_FIRST = 4'd7;
    localparam [3:0] TRACK_LAST  = 4'd14;
    localparam [3:0] TICK_LAST   = 4'd15;

    // Tick within the sample and run low at the last edge
    reg  [3:0] tick;
    reg        stop;
    wire [3:0] tick_next;
    wire       boundary;
    wire       ben_next;
    wire       enable;
    wire       hold_allowed;

    // Find the next tick
    assign tick_next = tick + 4'd1;
    assign boundary  = (tick == TICK_LAST);

    // Keep ben for one tick after run falls
    // The phases fall at the first edge that sees run low and ben one edge
    // later, so both switches are off before the bootstrap is disabled.
    assign ben_next = ben ? ~stop : (run & boundary);

    // Enable the phases of the next tick
    assign enable = run & ben_next;

    // Hold the first hld one tick after ben rises
    // The bootstrap's kick node falls when ben rises and rises again with
    // hld, so the first track phase after every start gets a fresh kick.
    assign hold_allowed = ben;

    // Register the clock state
    always @(posedge mclk or negedge rst_n) begin
        if (!rst_n) begin
            tick  <= 4'd0;
            stop  <= 1'b0;
            ben   <= 1'b0;
            hld   <= 1'b0;
            trk   <= 1'b0;
            count <= 12'd0;
        end else begin
            tick  <= tick_next;
            stop  <= ~run;
            ben   <= ben_next;
            hld   <= enable & hold_allowed & (tick_next <= HOLD_LAST);
            trk   <= enable & (tick_next >= TRACK_FIRST)
                            & (tick_next <= TRACK_LAST);

            // Count samples
            if (boundary & ben)
                count <= count + 12'd1;
        end
    end

endmodule
