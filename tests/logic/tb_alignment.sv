// Alignment and correction of adc_logic against an ideal pipeline, in Icarus.
// The bench converts each sample with ideal stages (real numbers, thresholds +/-1/4, residue
// 2x - d, flash at -1/2, 0, +1/2, all in units of VR), shows each stage's digit to the logic in
// the window the transistors give it (odd stages and the flash after CLK falls, even stages
// after CLK rises), and checks each code D against the formula applied to that sample's own
// digits. In test mode it follows FORCE/FDH/FDL as stage 1 does (latched after CLK falls) and
// checks the raw code and DSEL. It prints "checked N, failures M".
`timescale 1ns / 1ps
module tb_alignment;
  localparam real T = 200.0;
  logic CLK = 1, RST_N = 1, TEST_EN = 0, TEST_SEL = 0;
  logic [8:1] DH = 0, DL = 0;
  logic [2:0] Tf = 0;
  logic [9:0] D;
  logic DSEL, VALID, FORCE, FDH, FDL;
  adc_logic dut (.CLK, .RST_N, .TEST_EN, .TEST_SEL, .DH, .DL, .T(Tf), .D, .DSEL, .VALID, .FORCE, .FDH, .FDL);

  // per sample n: each stage's digit, the flash count, the expected code and test-mode facts
  int dig[0:999][1:8];
  int fl[0:999];
  int expect_d[0:999];
  int expect_b[0:999];
  int forced[0:999];       // -2: not forced; else the forced digit
  int sel[0:999];
  int checked = 0, failures = 0;

  always #(T / 2) CLK = ~CLK;

  function automatic void convert(input int n, input real x, input int force_d);
    real r;
    int s;
    r = x;
    s = 0;
    for (int k = 1; k <= 8; k++) begin
      int d;
      d = r > 0.25 ? 1 : r < -0.25 ? -1 : 0;
      if (k == 1 && force_d != -2) d = force_d;
      dig[n][k] = d;
      r = 2.0 * r - d;
      s += d * (1 << (9 - k));
    end
    fl[n] = (r > -0.5) + (r > 0.0) + (r > 0.5);
    expect_d[n] = 510 + s + fl[n];
    expect_b[n] = 254 + s - dig[n][1] * 256 + fl[n];
  endfunction

  function automatic logic [1:0] hl(input int d);
    return d == 1 ? 2'b11 : d == 0 ? 2'b01 : 2'b00;
  endfunction

  real x;
  int n = 0;
  int fd, m, want;
  initial begin
    #1 RST_N = 0;
    #(T * 0.3) RST_N = 1;
    // 40 conversions in normal mode over a ramp, then 40 in test mode (20 a transition)
    for (n = 0; n < 120; n++) begin
      // the rise that starts cycle n has passed; stage 1 samples while CLK is high
      x = -1.02 + 2.04 * ((n * 37) % 101) / 100.0;
      if (n >= 40 && n < 60) begin TEST_EN = 1; TEST_SEL = 0; end
      else if (n >= 60 && n < 80) begin TEST_EN = 1; TEST_SEL = 1; end
      else TEST_EN = 0;
      @(negedge CLK);
      #2;
      // stage 1 latches the force at its strobe, just after the fall
      fd = FORCE ? (FDH + FDL - 1) : -2;
      forced[n] = fd;
      sel[n] = dut.sel_q;
      convert(n, (FORCE ? 0.25 * (2 * TEST_SEL - 1) + 0.001 * (n % 8) : x), fd);
      // odd stages and the flash show sample n, n-1, n-2, n-3 (stages 1, 3, 5, 7) and n-4 (flash)
      for (int k = 1; k <= 4; k++)
        if (n - (k - 1) >= 0) {DH[2*k-1], DL[2*k-1]} = hl(dig[n-(k-1)][2*k-1]);
      if (n >= 4) Tf = fl[n-4] == 3 ? 3'b111 : fl[n-4] == 2 ? 3'b011 : fl[n-4] == 1 ? 3'b001 : 3'b000;
      @(posedge CLK);
      #2;
      // even stages show sample n, n-1, n-2, n-3 (stages 2, 4, 6, 8)
      for (int k = 1; k <= 4; k++)
        if (n - (k - 1) >= 0) {DH[2*k], DL[2*k]} = hl(dig[n-(k-1)][2*k]);
      // the code of sample n - 5 was registered at this rise (latency 6 from its own rise)
      if (n >= 5 && VALID) begin
        m = n - 5;
        want = forced[m] != -2 ? expect_b[m] : expect_d[m];
        checked++;
        if (D !== want[9:0]) begin
          failures++;
          $display("FAIL sample %0d: D = %0d, expected %0d (forced %0d)", m, D, want, forced[m]);
        end
        if (forced[m] != -2 && DSEL !== (forced[m] == (sel[m] ? 1 : 0))) begin
          failures++;
          $display("FAIL sample %0d: DSEL = %b with forced digit %0d, TEST_SEL %0d", m, DSEL, forced[m], sel[m]);
        end
      end
    end
    $display("checked %0d, failures %0d", checked, failures);
    $finish;
  end
endmodule
