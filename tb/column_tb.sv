`timescale 1ns / 1ps

// Self-checking testbench of four pixel registers on one column sequencer, under random writes
module column_tb;

  localparam int PERIOD = 2000;
  localparam int PIXELS = 4;
  localparam int RANDOM_CYCLES = 60000;
  localparam int SHOWN_FAILURES = 20;

  localparam logic [1:0] CODE = 2'd0;
  localparam logic [1:0] LNA_HOLD = 2'd1;
  localparam logic [1:0] REBUILD_HOLD = 2'd2;
  localparam logic [1:0] WRITE_HOLD = 2'd3;

  // short holds, rewritten at random, so that requests and writes often overlap another pixel's hold
  localparam int LONGEST = 6;

  logic             clk = 1'b0;
  logic             rst_n = 1'b0;
  logic             wr = 1'b0;
  logic [1:0]       addr = 2'd0;
  logic [4:0]       data = 5'b0;
  logic [PIXELS-1:0] select = '0;
  logic             lna_done, vga_done;
  logic [3:0]       gain [PIXELS];
  logic [PIXELS-1:0] settle_lna, settle_vga;

  int failures = 0;
  int seed = 20261222;

  column_sequencer column (.clk, .rst_n, .wr, .addr, .data, .lna_done, .vga_done);

  for (genvar index = 0; index < PIXELS; index++) begin : pixels
    pixel_register pixel (
        .clk, .rst_n, .load(wr && addr == CODE && select[index]), .data, .lna_done, .vga_done,
        .gain(gain[index]), .settle_lna(settle_lna[index]), .settle_vga(settle_vga[index])
    );
  end

  always #(PERIOD / 2) clk = ~clk;

  task automatic check(input bit pass, input string what);
    if (!pass) begin
      failures++;
      if (failures <= SHOWN_FAILURES) $display("FAIL at %0d ns: %s", $time, what);
    end
  endtask

  // What each pixel was last told, in clock edges since reset release
  longint     edge_index = 0;
  bit         waiting [PIXELS];
  logic [3:0] code [PIXELS];
  longint     requested_at [PIXELS];
  longint     written_at [PIXELS];
  longint     lna_fell_at [PIXELS];
  int         lna_owed [PIXELS];
  int         rebuild_owed [PIXELS];
  int         write_owed [PIXELS];
  int         lna_now, rebuild_now, write_now;
  logic [PIXELS-1:0] lna_before, vga_before;
  bit         lna_strobe, vga_strobe;

  initial begin
    for (int index = 0; index < PIXELS; index++) begin
      waiting[index]      = 1'b1;
      code[index]         = 4'b1111;
      requested_at[index] = -1;
      written_at[index]   = -1;
      lna_fell_at[index]  = -1;
      lna_owed[index]     = 0;
      rebuild_owed[index] = 0;
      write_owed[index]   = 0;
    end
  end

  function automatic int later(input int a, input int b);
    return (a > b) ? a : b;
  endfunction

  function automatic longint span(input int exponent);
    return longint'(1) << exponent;
  endfunction

  always @(posedge clk) begin
    if (rst_n === 1'b1) begin
      lna_before = settle_lna;
      vga_before = settle_vga;
      lna_strobe = lna_done;
      vga_strobe = vga_done;
      edge_index++;
      // each pixel is owed the holds in force on the edge of its own request or write
      for (int index = 0; index < PIXELS; index++) begin
        if (wr && addr == CODE && select[index]) begin
          code[index]       = data[3:0];
          written_at[index] = edge_index;
          write_owed[index] = write_now;
          if (data[4]) begin
            waiting[index]      = 1'b0;
            requested_at[index] = edge_index;
            lna_owed[index]     = lna_now;
            rebuild_owed[index] = later(rebuild_now, write_now);
          end
        end
      end
      if (wr)
        case (addr)
          LNA_HOLD:     lna_now = data;
          REBUILD_HOLD: rebuild_now = data;
          WRITE_HOLD:   write_now = data;
          default:      ;
        endcase
      #1;
      for (int index = 0; index < PIXELS; index++) begin
        check(gain[index] === code[index], $sformatf("pixel %0d: gain %b, expected %b", index, gain[index], code[index]));
        check(settle_vga[index] === 1'b1 || settle_lna[index] === 1'b0,
              $sformatf("pixel %0d: settle_lna high with settle_vga low", index));
        if (waiting[index])
          check(settle_lna[index] === 1'b1 && settle_vga[index] === 1'b1,
                $sformatf("pixel %0d: a line fell before the pixel's first request", index));
        if (lna_before[index] && !settle_lna[index]) begin
          lna_fell_at[index] = edge_index;
          check(lna_strobe, $sformatf("pixel %0d: settle_lna fell without lna_done", index));
          check(edge_index - requested_at[index] >= span(lna_owed[index]),
                $sformatf("pixel %0d: settle_lna held %0d edges after its request, under %0d", index,
                          edge_index - requested_at[index], span(lna_owed[index])));
        end
        if (vga_before[index] && !settle_vga[index]) begin
          check(vga_strobe, $sformatf("pixel %0d: settle_vga fell without vga_done", index));
          check(edge_index - lna_fell_at[index] >= span(rebuild_owed[index]),
                $sformatf("pixel %0d: settle_vga held %0d edges after settle_lna fell, under %0d", index,
                          edge_index - lna_fell_at[index], span(rebuild_owed[index])));
          check(edge_index - written_at[index] >= span(write_owed[index]),
                $sformatf("pixel %0d: settle_vga held %0d edges after its write, under %0d", index,
                          edge_index - written_at[index], span(write_owed[index])));
        end
      end
    end
  end

  task automatic write(input logic [1:0] where, input logic [4:0] value, input logic [PIXELS-1:0] pixels);
    @(negedge clk);
    wr     = 1'b1;
    addr   = where;
    data   = value;
    select = pixels;
    @(negedge clk);
    wr     = 1'b0;
    select = '0;
  endtask

  int requests = 0;
  int plain_writes = 0;
  int rewrites = 0;
  int target;
  logic [4:0] value;

  initial begin
    lna_now     = 9;
    rebuild_now = 16;
    write_now   = 9;
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    write(LNA_HOLD, 5'd3, '0);
    write(REBUILD_HOLD, 5'd6, '0);
    write(WRITE_HOLD, 5'd1, '0);

    // A write hold raised and lowered again around a write during another pixel's LNA hold
    write(LNA_HOLD, 5'd3, '0);
    write(REBUILD_HOLD, 5'd0, '0);
    write(WRITE_HOLD, 5'd0, '0);
    write(CODE, 5'b10011, 4'b0010);
    repeat (2 * span(LONGEST) + 2) @(negedge clk);
    write(CODE, 5'b10101, 4'b0001);
    write(WRITE_HOLD, 5'd4, '0);
    write(CODE, 5'b00110, 4'b0010);
    write(WRITE_HOLD, 5'd0, '0);
    repeat (2 * span(LONGEST) + 2) @(negedge clk);
    write(LNA_HOLD, 5'd3, '0);
    write(REBUILD_HOLD, 5'd6, '0);
    write(WRITE_HOLD, 5'd1, '0);

    // pixel 3 is never asked, so it waits with both switches closed throughout
    for (int cycle = 0; cycle < RANDOM_CYCLES; cycle++) begin
      @(negedge clk);
      if ($urandom(seed) % 64 == 0) begin
        wr     = 1'b1;
        addr   = 2'(1 + $urandom(seed) % 3);
        data   = 5'($urandom(seed) % (LONGEST + 1));
        select = '0;
        rewrites++;
      end else if ($urandom(seed) % 16 == 0) begin
        target = $urandom(seed) % (PIXELS - 1);
        value  = 5'($urandom(seed));
        wr     = 1'b1;
        addr   = CODE;
        data   = value;
        select = PIXELS'(1) << target;
        if (value[4]) requests++;
        else plain_writes++;
      end else begin
        wr     = 1'b0;
        select = '0;
      end
    end
    wr     = 1'b0;
    select = '0;

    // Quiet column: every asked pixel must open both switches within one full sequence
    repeat (2 * span(LONGEST) + 2) @(negedge clk);
    for (int index = 0; index < PIXELS - 1; index++)
      if (!waiting[index])
        check(settle_lna[index] === 1'b0 && settle_vga[index] === 1'b0,
              $sformatf("pixel %0d: a switch still closed after the column went quiet", index));
    check(settle_lna[PIXELS-1] === 1'b1 && settle_vga[PIXELS-1] === 1'b1, "the pixel never asked opened a switch");

    $display("checked %0d clock edges, with %0d settle requests, %0d plain writes to %0d pixels and %0d hold writes",
             edge_index, requests, plain_writes, PIXELS - 1, rewrites);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
