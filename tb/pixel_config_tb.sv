`timescale 1ns / 1ps

// Self-checking testbench of pixel_config
module pixel_config_tb;

  localparam int PERIOD = 2000;  // ns, the array's 500 kHz clock
  localparam int RANDOM_CYCLES = 60000;
  localparam int SHOWN_FAILURES = 20;

  localparam logic [1:0] CODE = 2'd0;
  localparam logic [1:0] LNA_HOLD = 2'd1;
  localparam logic [1:0] REBUILD_HOLD = 2'd2;
  localparam logic [1:0] WRITE_HOLD = 2'd3;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       wr = 1'b0;
  logic [1:0] addr = 2'd0;
  logic [4:0] data = 5'b0;
  logic [3:0] gain;
  logic       settle_lna;
  logic       settle_vga;

  int failures = 0;
  int seed = 20261221;

  pixel_config dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  task automatic check(input bit pass, input string what);
    if (!pass) begin
      failures++;
      if (failures <= SHOWN_FAILURES) $display("FAIL at %0d ns: %s", $time, what);
    end
  endtask

  // Reference model
  // Edges are counted from reset release, and each line's fall is kept as the edge that brings it.
  // Before the first request both lines stay high.
  longint     edge_index;
  bit         waiting;
  longint     lna_end, vga_end;
  int         vga_exponent, lna_exponent, owed;
  int         model_lna_hold, model_rebuild_hold, model_write_hold;
  logic [3:0] expected_gain;
  logic       expected_lna, expected_vga;
  logic [3:0] gain_before;

  function automatic int later(input int a, input int b);
    return (a > b) ? a : b;
  endfunction

  function automatic longint span(input int exponent);
    return longint'(1) << exponent;
  endfunction

  task automatic model_reset();
    edge_index         = 0;
    waiting            = 1'b1;
    lna_end            = 0;
    vga_end            = 0;
    vga_exponent       = 0;
    lna_exponent       = 0;
    owed               = 0;
    model_lna_hold     = 9;
    model_rebuild_hold = 16;
    model_write_hold   = 9;
    expected_gain      = 4'b1111;
    expected_lna       = 1'b1;
    expected_vga       = 1'b1;
  endtask

  task automatic model_edge(input logic write, input logic [1:0] where, input logic [4:0] value);
    bit lna_before, vga_before;
    lna_before = expected_lna;
    vga_before = expected_vga;
    edge_index++;

    // A request never shortens a running LNA hold, and the VGA hold owed after it covers every
    // request's own, a VGA hold that it broke into, and any write during the LNA hold
    if (write && where == CODE && value[4]) begin
      if (!waiting && lna_before) begin
        lna_exponent = later(model_lna_hold, lna_exponent);
        owed         = later(owed, later(model_rebuild_hold, model_write_hold));
      end else if (!waiting && vga_before) begin
        lna_exponent = model_lna_hold;
        owed         = later(vga_exponent, later(model_rebuild_hold, model_write_hold));
      end else begin
        lna_exponent = model_lna_hold;
        owed         = later(model_rebuild_hold, model_write_hold);
      end
      waiting = 1'b0;
      lna_end = edge_index + span(lna_exponent);
    end else if (lna_before) begin
      if (!waiting && edge_index == lna_end) begin
        vga_exponent = later(owed, later(model_rebuild_hold, model_write_hold));
        vga_end      = edge_index + span(vga_exponent);
      end else if (!waiting && write && where == CODE) begin
        owed = later(owed, model_write_hold);
      end
    end else if (write && where == CODE) begin
      vga_exponent = vga_before ? later(vga_exponent, model_write_hold) : model_write_hold;
      vga_end      = edge_index + span(vga_exponent);
    end

    if (write) begin
      case (where)
        CODE:         expected_gain = value[3:0];
        LNA_HOLD:     model_lna_hold = value;
        REBUILD_HOLD: model_rebuild_hold = value;
        WRITE_HOLD:   model_write_hold = value;
      endcase
    end

    expected_lna = waiting || edge_index < lna_end;
    expected_vga = expected_lna || edge_index < vga_end;
  endtask

  initial model_reset();

  always @(negedge rst_n) begin
    model_reset();
    #1;
    check(gain === 4'b1111 && settle_lna === 1'b1 && settle_vga === 1'b1,
          $sformatf("reset state %b %b %b, not 1111 1 1, 1 ns after rst_n fell", gain, settle_lna, settle_vga));
  end

  // Every edge against the model
  longint total_edges = 0;

  always @(posedge clk) begin
    total_edges++;
    gain_before = gain;
    if (rst_n === 1'b1) model_edge(wr === 1'b1, addr, data);
    #1;
    check(gain === expected_gain, $sformatf("gain %b, expected %b", gain, expected_gain));
    check(settle_lna === expected_lna, $sformatf("settle_lna %b, expected %b", settle_lna, expected_lna));
    check(settle_vga === expected_vga, $sformatf("settle_vga %b, expected %b", settle_vga, expected_vga));
    if (gain !== gain_before)
      check(settle_vga === 1'b1, "gain changed on an edge that left settle_vga low");
  end

  // Outputs move only on a clock edge or a reset, so we check them again mid-cycle
  always @(negedge clk) begin
    check(gain === expected_gain && settle_lna === expected_lna && settle_vga === expected_vga,
          "outputs moved between clock edges");
  end

  // Edge times for the directed checks
  longint lna_rise_at, lna_fall_at, vga_rise_at, vga_fall_at, gain_change_at;
  always @(posedge settle_lna) lna_rise_at = $time;
  always @(negedge settle_lna) lna_fall_at = $time;
  always @(posedge settle_vga) vga_rise_at = $time;
  always @(negedge settle_vga) vga_fall_at = $time;
  always @(gain) gain_change_at = $time;

  task automatic cycles(input longint count);
    repeat (count) @(negedge clk);
  endtask

  // One write, returning the time of the edge that takes it
  task automatic write(input logic [1:0] where, input logic [4:0] value, output longint edge_at);
    @(negedge clk);
    wr   = 1'b1;
    addr = where;
    data = value;
    @(posedge clk);
    edge_at = $time;
    @(negedge clk);
    wr   = 1'b0;
    addr = 2'($random(seed));
    data = 5'($random(seed));
  endtask

  task automatic set_holds(input int lna, input int rebuild, input int code);
    longint unused;
    write(LNA_HOLD, 5'(lna), unused);
    write(REBUILD_HOLD, 5'(rebuild), unused);
    write(WRITE_HOLD, 5'(code), unused);
  endtask

  // A request, and the length of each hold after it
  task automatic check_request(input logic [3:0] code, input int lna, input int vga, input string name);
    longint at;
    write(CODE, {1'b1, code}, at);
    check(lna_rise_at == at || settle_lna === 1'b1, {name, ": settle_lna not high after the request edge"});
    check(gain === code, {name, ": code not applied"});
    cycles(span(lna) + span(vga) + 3);
    check(lna_fall_at - at == span(lna) * PERIOD,
          $sformatf("%s: settle_lna held %0d ns after the request, expected %0d", name, lna_fall_at - at,
                    span(lna) * PERIOD));
    check(vga_fall_at - lna_fall_at == span(vga) * PERIOD,
          $sformatf("%s: settle_vga held %0d ns after settle_lna fell, expected %0d", name,
                    vga_fall_at - lna_fall_at, span(vga) * PERIOD));
  endtask

  // Plain write while idle: the code and the rise of settle_vga come on the write's own edge
  task automatic check_write(input logic [3:0] code, input int hold, input string name);
    longint at;
    check(settle_vga === 1'b0, {name, ": settle_vga was not idle before the write"});
    write(CODE, {1'b0, code}, at);
    check(gain === code, {name, ": code not applied"});
    check(gain_change_at == at || gain_before === code, {name, ": code not applied on the write edge"});
    check(vga_rise_at == at, {name, ": settle_vga did not rise on the write edge"});
    cycles(span(hold) + 2);
    check(vga_fall_at - at == span(hold) * PERIOD,
          $sformatf("%s: settle_vga held %0d ns after the write, expected %0d", name, vga_fall_at - at,
                    span(hold) * PERIOD));
    check(settle_lna === 1'b0, {name, ": settle_lna rose on a plain write"});
  endtask

  longint release_at, at, first_at;
  int random_writes = 0;
  int random_requests = 0;

  initial begin
    // Reset, and both lines held until the first request
    #(PERIOD * 10 + PERIOD / 4);
    check(gain === 4'b1111 && settle_lna === 1'b1 && settle_vga === 1'b1, "outputs during reset");
    @(negedge clk);
    rst_n = 1'b1;
    release_at = $time;
    cycles(5000);
    check(settle_lna === 1'b1 && settle_vga === 1'b1, "a settle line fell before the first request");

    // Holds written while held, then the first request times them
    set_holds(7, 9, 5);
    check(settle_lna === 1'b1 && settle_vga === 1'b1, "a hold write released a settle line");
    check_request(4'b1111, 7, 9, "first request");

    // Writes while idle, at two write holds
    check_write(4'b0000, 5, "write 0000");
    check_write(4'b1111, 5, "write 1111");
    write(WRITE_HOLD, 5'd3, at);
    check(settle_vga === 1'b0, "a hold write raised settle_vga");
    check_write(4'b1010, 3, "write 1010");
    check_write(4'b1010, 3, "repeated write 1010");

    // The same request with the holds in the other order
    set_holds(4, 2, 6);
    check_request(4'b0011, 4, 6, "request with a write hold longer than the rebuild");
    set_holds(10, 6, 0);
    check_request(4'b1100, 10, 6, "request with a long LNA hold");
    check_write(4'b0101, 0, "write with a one-cycle hold");

    // A write late in a longer running hold restarts that hold, and a longer write hold replaces it
    set_holds(3, 8, 4);
    write(CODE, 5'b11111, first_at);
    cycles(8 + 200);
    write(CODE, 5'b00110, at);
    cycles(256 + 2);
    check(vga_fall_at - at == 256 * PERIOD, "a write in the rebuild hold did not restart it");
    write(REBUILD_HOLD, 5'd5, first_at);
    write(CODE, 5'b00111, first_at);
    cycles(10);
    write(WRITE_HOLD, 5'd7, at);
    write(CODE, 5'b01000, at);
    cycles(128 + 2);
    check(vga_fall_at - at == 128 * PERIOD, "a longer write hold did not replace the running one");
    check(gain === 4'b1000, "second write's code");

    // Lengths are taken when a count starts
    set_holds(6, 6, 6);
    write(CODE, 5'b10001, at);
    cycles(10);
    write(LNA_HOLD, 5'd2, first_at);
    write(REBUILD_HOLD, 5'd9, first_at);
    cycles(64 + 512 + 4);
    check(lna_fall_at - at == 64 * PERIOD, "a hold write moved the fall of a running settle_lna");
    check(vga_fall_at - lna_fall_at == 512 * PERIOD, "the rebuild hold written during settle_lna was not used");

    // A plain write during the LNA's hold leaves its length alone
    set_holds(8, 4, 3);
    write(CODE, 5'b10000, first_at);
    cycles(100);
    write(CODE, 5'b01100, at);
    check(gain === 4'b1100 && settle_lna === 1'b1, "write during the LNA phase");
    cycles(256 + 16 + 4);
    check(lna_fall_at - first_at == 256 * PERIOD, "a plain write moved the fall of settle_lna");
    check(vga_fall_at - lna_fall_at == 16 * PERIOD, "settle_vga tail after a write in the LNA phase");

    // A second request during the LNA phase starts the count again
    write(CODE, 5'b10001, first_at);
    cycles(100);
    write(CODE, 5'b10010, at);
    cycles(256 + 16 + 4);
    check(lna_fall_at - at == 256 * PERIOD, "second request did not restart settle_lna");

    // A long hold, beyond what a 20-bit count could time
    set_holds(20, 2, 2);
    write(CODE, 5'b11111, at);
    cycles(span(20) + 8);
    check(lna_fall_at - at == span(20) * PERIOD,
          $sformatf("settle_lna held %0d ns at exponent 20", lna_fall_at - at));

    // Asynchronous reset in the middle of a sequence
    set_holds(9, 9, 9);
    write(CODE, 5'b10100, at);
    cycles(300);
    #(PERIOD / 4);
    rst_n = 1'b0;
    #(PERIOD * 3);
    @(negedge clk);
    rst_n = 1'b1;
    cycles(3000);
    check(settle_lna === 1'b1 && settle_vga === 1'b1 && gain === 4'b1111, "state after a second reset");
    check_request(4'b1111, 9, 16, "request at the reset holds");

    // Random writes and requests, checked on every edge against the model
    for (int i = 0; i < RANDOM_CYCLES; i++) begin
      @(negedge clk);
      wr   = ($unsigned($random(seed)) % 40) == 0;
      addr = 2'($random(seed));
      data = 5'($random(seed));
      if (addr == CODE && $unsigned($random(seed)) % 4 != 0) data[4] = 1'b0;
      if (addr != CODE) data[4:3] = 2'b00;
      random_writes += wr;
      random_requests += wr && addr == CODE && data[4];
    end
    wr = 1'b0;
    cycles(256 * 3 + 2);
    check(settle_lna === 1'b0 && settle_vga === 1'b0, "settle lines still high after the random run");

    $display("checked %0d clock edges, with %0d random writes of which %0d were settle requests",
             total_edges, random_writes, random_requests);
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
