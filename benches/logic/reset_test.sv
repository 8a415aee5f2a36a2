`timescale 1ns / 1ps

module reset_test;

  logic       clk = 1'b0;
  logic       rst_n;  // unknown until the reset is driven, so that its first edge is a real negedge
  logic       reference_delayed = 1'b0;
  logic       fb = 1'b0;
  logic       feedback_delayed = 1'b0;
  logic       up = 1'b0;
  logic       dn = 1'b0;
  logic       reg_we = 1'b0;
  logic [1:0] reg_addr = 2'd3;
  logic [7:0] reg_wdata = 8'h00;
  logic [7:0] reg_rdata;
  logic [1:0] n_sel;
  logic [2:0] band;
  logic [5:0] icp;
  logic [3:0] ring_en;
  logic       hold;
  logic       preset_high;
  logic       preset_low;
  logic       lock;
  logic       cal_fail;

  logic fb_toggling = 1'b0;
  int   unknowns = 0;
  int   checks = 0;

  // address in bits 9:8, data below
  logic [9:0] address_values[19] = '{
    {2'd0, 8'h00}, {2'd0, 8'h01}, {2'd0, 8'h02}, {2'd0, 8'h03}, {2'd0, 8'hfc},
    {2'd1, 8'h00}, {2'd1, 8'h0d}, {2'd1, 8'h08}, {2'd1, 8'hff}, {2'd1, 8'h00},
    {2'd2, 8'h00}, {2'd2, 8'h01}, {2'd2, 8'h04}, {2'd2, 8'h07}, {2'd2, 8'hf8},
    {2'd3, 8'h00}, {2'd3, 8'h01}, {2'd3, 8'hfe}, {2'd3, 8'hff}
  };

  nepsync_ctrl dut (.*);

  // CLOCKS
  always #5 clk = ~clk;
  always @(clk) reference_delayed <= #0.787 clk;  // the delay cell at tt
  always @(fb) feedback_delayed <= #0.787 fb;

  // fb runs at 9.3 ns, 8 ns while preset_high is set and 10.6 ns while preset_low is, unrelated to clk, with the
  // PFD outputs following it. The gain calibration thus passes on either side and the sequence goes on to the
  // release and the deadline.
  always begin
    #((preset_high === 1'b1) ? 4.0 : (preset_low === 1'b1) ? 5.3 : 4.65);
    if (fb_toggling) begin
      fb = ~fb;
      up = fb;
      dn = ~fb;
    end else begin
      fb = 1'b0;
      up = 1'b0;
      dn = 1'b0;
    end
  end

  // CHECKS
  task automatic check_outputs(input string when);
    int found;
    found = 0;
    for (int address = 0; address < 4; address++) begin
      reg_addr = 2'(address);
      #0.1;
      found += $countbits(reg_rdata, 1'bx, 1'bz);
    end
    reg_addr = 2'd3;
    found += $countbits({n_sel, band, icp, ring_en, hold, preset_high, preset_low, lock, cal_fail}, 1'bx, 1'bz);
    if (found != 0) $display("# %0d unknown output bits %s", found, when);
    unknowns += found;
    checks++;
  endtask

  task automatic write(input logic [1:0] address, input logic [7:0] data);
    @(negedge clk);
    reg_we = 1'b1;
    reg_addr = address;
    reg_wdata = data;
    @(negedge clk);
    reg_we = 1'b0;
    reg_addr = 2'd3;
    repeat (4) @(negedge clk);
    check_outputs($sformatf("after writing %h to address %0d", data, address));
  endtask

  task automatic reset_and_write(input logic toggling);
    fb_toggling = toggling;
    @(negedge clk);
    rst_n = 1'b0;
    #1;
    check_outputs("in reset");
    repeat (3) @(negedge clk);
    check_outputs("at the end of reset");
    rst_n = 1'b1;
    repeat (4) @(negedge clk);
    check_outputs("after reset");

    // EVERY ADDRESS
    foreach (address_values[index]) write(address_values[index][9:8], address_values[index][7:0]);

    // WHOLE SEQUENCE
    // Long enough for the search, the gain calibration, the release and the deadline.
    write(2'd3, 8'h01);
    repeat (12) begin
      repeat (250) @(negedge clk);
      check_outputs("while the sequence runs");
    end
  endtask

  // SEQUENCE
  initial begin
    #1;
    reset_and_write(1'b0);
    reset_and_write(1'b1);
    if (checks == 0) $fatal(1, "reset test made no checks");
    $display("reset_unknowns = %0d", unknowns);
    $finish(0);
  end

  // WATCHDOG
  initial begin
    #1ms;
    $fatal(1, "reset test did not finish");
  end

endmodule
