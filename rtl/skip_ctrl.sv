// Pump-cycle skip register with its enable synchroniser and ready flag.
`timescale 1ns/1ps

module skip_ctrl (
    input  logic CKREG,
    input  logic EN,
    input  logic LOW,
    output logic PUMP,
    output logic READY
);

    logic enable_meta;
    logic enable_sync;

    // ENABLE SYNCHRONISER
    // EN low clears every flip-flop at once. Its rising edge passes through
    // two stages before the skip register sees it, to avoid metastability.
    always_ff @(posedge CKREG or negedge EN) begin
        if (!EN) begin
            enable_meta <= 1'b0;
            enable_sync <= 1'b0;
        end else begin
            enable_meta <= 1'b1;
            enable_sync <= enable_meta;
        end
    end

    // SKIP REGISTER
    always_ff @(posedge CKREG or negedge EN) begin
        if (!EN) PUMP <= 1'b0;
        else     PUMP <= enable_sync & LOW;
    end

    // READY FLAG
    always_ff @(posedge CKREG or negedge EN) begin
        if (!EN)                      READY <= 1'b0;
        else if (enable_sync && !LOW) READY <= 1'b1;
    end

endmodule
