// Icarus testbench of rf_8x8 that runs a pattern file and prints what each bus holds at each sample.
// Part of rapidports.views.check_verilog, which sets the parameters and the file. Each line of the
// file is one cycle of seven hexadecimal fields: rfen rw rfs ada adb md y.
`timescale 1ns / 1ps

module tb_pattern;
    parameter CYCLES = 16;
    parameter LEAD = 1.0;
    parameter CLK1 = 3.0;
    parameter GAP = 1.0;
    parameter CLK2 = 4.0;
    parameter HOLD = 1.0;
    parameter SAMPLE = 3.0;
    parameter START = 0.5;

    reg [7:0] fields [0:7 * CYCLES - 1];
    reg [7:0] md, y;
    reg rfs, rfen, rw, clk1, clk2;
    reg [2:0] ada, adb;
    wire [7:0] qa, qb;
    wire vdd, vss;
    integer number;

    rf_8x8 dut (.MD(md), .Y(y), .RFS(rfs), .RFEN(rfen), .RW(rw), .ADA(ada), .ADB(adb),
                .CLK1(clk1), .CLK2(clk2), .QA(qa), .QB(qb), .VDD(vdd), .VSS(vss));

    initial begin
        $readmemh(`PATTERN, fields);
        clk1 = 0; clk2 = 0;
        #(START);
        for (number = 0; number < CYCLES; number = number + 1) begin
            rfen = fields[7 * number][0];
            rw = fields[7 * number + 1][0];
            rfs = fields[7 * number + 2][0];
            ada = fields[7 * number + 3][2:0];
            adb = fields[7 * number + 4][2:0];
            md = fields[7 * number + 5];
            y = fields[7 * number + 6];
            #(LEAD) clk1 = 1;
            #(CLK1) clk1 = 0;
            #(GAP) clk2 = 1;
            #(SAMPLE) $display("cycle %0d %b %b", number + 1, qa, qb);
            #(CLK2 - SAMPLE) clk2 = 0;
            #(HOLD);
        end
        $finish;
    end
endmodule
