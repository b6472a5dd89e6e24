`timescale 1ns / 1ps

// Settle sequencer shared by a column of pixels. It keeps the three hold lengths (each 2^N clock
// cycles) and one down-counter, and tells the pixels when a hold ends: lna_done after the LNA hold that
// follows a settle request, vga_done after the rebuild hold that follows it or the write hold that
// follows a code write. A request or write to any pixel restarts the count, and no event moves a hold's
// end earlier: a request during an LNA hold keeps the longer of the two, and the VGA hold owed to every
// pixel is carried across.
module column_sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       wr,
    input  logic [1:0] addr,
    input  logic [4:0] data,
    output logic       lna_done,
    output logic       vga_done
);

  localparam logic [1:0] CODE = 2'd0;
  localparam logic [1:0] LNA_HOLD = 2'd1;
  localparam logic [1:0] REBUILD_HOLD = 2'd2;
  localparam logic [1:0] WRITE_HOLD = 2'd3;

  logic [4:0]  lna_hold, rebuild_hold, write_hold;
  logic        waiting, lna_phase, vga_phase;
  logic [4:0]  exponent, owed;
  logic [31:0] remaining;
  logic        code_write, request, hold_done;
  logic [4:0]  vga_exponent, request_exponent, request_owed, lna_end_exponent, write_exponent;

  function automatic logic [4:0] longer(input logic [4:0] a, input logic [4:0] b);
    return (a > b) ? a : b;
  endfunction

  // A hold of 2^exponent cycles counts down from 2^exponent - 1 and ends on the edge that finds zero
  function automatic logic [31:0] cycles(input logic [4:0] e);
    return (32'd1 << e) - 32'd1;
  endfunction

  assign code_write   = wr && addr == CODE;
  assign request      = code_write && data[4];
  assign hold_done    = remaining == '0;
  assign vga_exponent = longer(rebuild_hold, write_hold);

  // owed is the VGA hold due after this LNA hold: every request's own, any VGA hold that a request
  // broke into, and the write hold of a write during the LNA hold
  always_comb begin
    if (waiting || !(lna_phase || vga_phase)) begin
      request_exponent = lna_hold;
      request_owed     = vga_exponent;
    end else if (lna_phase) begin
      request_exponent = longer(lna_hold, exponent);
      request_owed     = longer(owed, vga_exponent);
    end else begin
      request_exponent = lna_hold;
      request_owed     = longer(exponent, vga_exponent);
    end
  end

  assign lna_end_exponent = longer(owed, vga_exponent);
  assign write_exponent   = vga_phase ? longer(exponent, write_hold) : write_hold;

  // The pixels take these on the same edge as the sequencer's own state
  assign lna_done = !request && !waiting && lna_phase && hold_done;
  assign vga_done = !request && !waiting && !lna_phase && !code_write && vga_phase && hold_done;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      lna_hold     <= 5'd9;
      rebuild_hold <= 5'd16;
      write_hold   <= 5'd9;
      waiting      <= 1'b1;
      lna_phase    <= 1'b1;
      vga_phase    <= 1'b1;
      exponent     <= '0;
      owed         <= '0;
      remaining    <= '0;
    end else begin
      if (wr) begin
        case (addr)
          LNA_HOLD:     lna_hold <= data;
          REBUILD_HOLD: rebuild_hold <= data;
          WRITE_HOLD:   write_hold <= data;
          default:      ;
        endcase
      end

      if (request) begin
        waiting   <= 1'b0;
        lna_phase <= 1'b1;
        vga_phase <= 1'b1;
        exponent  <= request_exponent;
        owed      <= request_owed;
        remaining <= cycles(request_exponent);
      end else if (waiting) begin
        remaining <= '0;
      end else if (lna_phase) begin
        if (hold_done) begin
          lna_phase <= 1'b0;
          exponent  <= lna_end_exponent;
          remaining <= cycles(lna_end_exponent);
        end else begin
          if (code_write) owed <= longer(owed, write_hold);
          remaining <= remaining - 1'b1;
        end
      end else if (code_write) begin
        vga_phase <= 1'b1;
        exponent  <= write_exponent;
        remaining <= cycles(write_exponent);
      end else if (vga_phase) begin
        if (hold_done) begin
          vga_phase <= 1'b0;
        end else begin
          remaining <= remaining - 1'b1;
        end
      end
    end
  end

endmodule
