// Behavioural model of {{ name }}: {{ words }} words of {{ bits }} bits, two read ports and one write port.
// Written by rapidports.views.verilog from src/rapidports/views/templates/rf_8x8.v.j2, so edit that instead.
//
// clk1 opens the input latch, which takes md while rfs is 1 and y otherwise. While clk2 is
// high, a write cycle (rfen = 1, rw = 1) writes the latch into word ada, and a read cycle
// (rfen = 1, rw = 0) drives word ada on qa and word adb on qb. Both buses are high impedance
// in every other case. Overlapping clocks, or an address or control input that changes while
// clk2 is high, make the buses x and the word being written x. A read with no clk1 pulse since
// the last read reads x. The buses keep their value for no time after clk2 falls, where the
// block releases them within 1 ns.
`timescale 1ns / 1ps

module {{ name }} (
    input  [{{ bits - 1 }}:0] MD,
    input  [{{ bits - 1 }}:0] Y,
    input  RFS,
    input  RFEN,
    input  RW,
    input  [{{ address - 1 }}:0] ADA,
    input  [{{ address - 1 }}:0] ADB,
    input  CLK1,
    input  CLK2,
    output [{{ bits - 1 }}:0] QA,
    output [{{ bits - 1 }}:0] QB,
    inout  VDD,
    inout  VSS
);

    reg [{{ bits - 1 }}:0] words [0:{{ words - 1 }}];
    reg [{{ bits - 1 }}:0] latch;
    reg hazard;
    reg [{{ address - 1 }}:0] held;

    // The input latch is transparent while clk1 is high
    always @* if (CLK1) latch = RFS ? MD : Y;

    // A hazard lasts from its cause until clk2 rises again
    always @(posedge CLK2) begin
        hazard = CLK1;
        held = ADA;
    end
    always @(posedge CLK1) if (CLK2) hazard = 1'b1;
    always @(ADA or ADB or RFEN or RW) if (CLK2) begin
        hazard = 1'b1;
        if (RFEN && RW) words[held] = {{ bits }}'bx;
    end

    // Writes follow the latch while clk2 is high
    wire write = CLK2 && RFEN && RW;
    always @* if (write) words[ADA] = hazard ? {{ bits }}'bx : latch;

    // The read bitlines precharge while clk1 is high, and an enabled read discharges them.
    // A read with no clk1 pulse since the last one finds them unprecharged and reads x,
    // as the transistors do.
    reg precharged, stale;
    initial precharged = 1'b0;
    always @(posedge CLK1) precharged = 1'b1;
    always @(posedge CLK2) stale = !precharged;
    always @(negedge CLK2) if (RFEN && !RW) precharged = 1'b0;

    // Reads drive both buses while clk2 is high
    wire read = CLK2 && RFEN && !RW;
    wire unknown = hazard || stale;
    assign QA = read ? (unknown ? {{ bits }}'bx : words[ADA]) : {{ bits }}'bz;
    assign QB = read ? (unknown ? {{ bits }}'bx : words[ADB]) : {{ bits }}'bz;

    // Delays from clk2 at the access bench's clk2 transition and load (ns), min:typ:max
    // from the Liberty at ff_cold, tt and ss_hot, without its late derates:
    // 01, 10, 0z, z1, 1z, z0. Icarus applies them only with -gspecify, and then gives every
    // bit of a bus the delay of the lowest bit's transition; make check-verilog samples
    // levels, not times, and runs without them.
    specify
{% for bus, value in delays.items() %}        (CLK2 *> {{ bus }}) = ({{ value }});
{% endfor %}    endspecify

endmodule
