// rom_cal clock gate on the kit cell

// Replace the behavioural latch and AND with the kit's integrated clock gate.
// The RTL keeps its own model, so the Icarus benches need no kit library.
module rom_cal_clock_gate (
    input  clk,
    input  enable,
    output gated_clk
);

    sg13g2_lgcp_1 _TECHMAP_REPLACE_ (
        .CLK (clk),
        .GATE(enable),
        .GCLK(gated_clk)
    );

endmodule
