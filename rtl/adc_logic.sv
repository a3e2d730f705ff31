// megaron-pipe alignment, correction and test mode

`timescale 1ns / 1ps

module adc_logic (
    input  logic       CLK,
    input  logic       RST_N,     // asynchronous, active low
    input  logic       TEST_EN,
    input  logic       TEST_SEL,
    input  logic [8:1] DH,        // stage digits, thermometer high bit
    input  logic [8:1] DL,        // stage digits, thermometer low bit
    input  logic [2:0] T,         // flash thermometer, T[0] lowest threshold
    output logic [9:0] D,         // corrected code, or raw backend code in test mode
    output logic       DSEL,      // test mode: the code used the higher forced digit
    output logic       VALID,     // D holds a whole conversion (pipeline filled since reset)
    output logic       FORCE,     // to stage 1: replace the decision by FDH/FDL
    output logic       FDH,
    output logic       FDL
);

  // ---- capture: odd stages and the flash at CLK rise, even stages at CLK fall ----
  logic [1:0] odd_now [1:4];   // {DH, DL} of stages 1, 3, 5, 7 as read at this rise
  logic [1:0] even_now[1:4];   // {DH, DL} of stages 2, 4, 6, 8 as read at the last fall
  logic [2:0] t_now;
  logic [1:0] tm_now;          // {FORCE, TEST_SEL} that applied to the sample stage 1 just decided
  logic       sel_q;           // TEST_SEL as set beside FORCE at the last rise

  always_ff @(negedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      for (int k = 1; k <= 4; k++) even_now[k] <= 2'b01;
    end else begin
      for (int k = 1; k <= 4; k++) even_now[k] <= {DH[2*k], DL[2*k]};
    end
  end

  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      for (int k = 1; k <= 4; k++) odd_now[k] <= 2'b01;
      t_now  <= 3'b000;
      tm_now <= 2'b00;
    end else begin
      for (int k = 1; k <= 4; k++) odd_now[k] <= {DH[2*k-1], DL[2*k-1]};
      t_now  <= T;
      tm_now <= {FORCE, sel_q};   // still the values set at the previous rise, for that sample
    end
  end

  // ---- alignment: delay each stage's digit to the rise at which the flash of its sample is read ----
  // After the rise that reads the flash of sample n, stage 2k-1's digit of sample n was read
  // 5-k rises ago (odd_now then held it) and stage 2k's at the fall 5-k cycles ago.
  logic [1:0] odd_dly [1:4][0:3];
  logic [1:0] even_dly[1:4][0:3];
  logic [1:0] tm_dly[0:3];     // travels with stage 1's digit

  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      for (int k = 1; k <= 4; k++)
        for (int j = 0; j <= 3; j++) begin
          odd_dly[k][j]  <= 2'b01;
          even_dly[k][j] <= 2'b01;
        end
      for (int j = 0; j <= 3; j++) tm_dly[j] <= 2'b00;
    end else begin
      tm_dly[0] <= tm_now;
      for (int j = 1; j <= 3; j++) tm_dly[j] <= tm_dly[j-1];
      for (int k = 1; k <= 4; k++) begin
        odd_dly[k][0]  <= odd_now[k];
        even_dly[k][0] <= even_now[k];
        for (int j = 1; j <= 3; j++) begin
          odd_dly[k][j]  <= odd_dly[k][j-1];
          even_dly[k][j] <= even_dly[k][j-1];
        end
      end
    end
  end

  // After the rise that puts the flash of sample n in t_now, odd_dly[k][j] holds what was read
  // at the rise j + 1 cycles earlier and even_dly[k][j] what was read at the fall j + 1 cycles
  // earlier: stage 2k-1 of sample n is odd_dly[k][4-k], stage 2k is even_dly[k][4-k].
  // d = DH + DL - 1 as a 12-bit signed number
  function automatic logic signed [11:0] digit(input logic [1:0] hl);
    return $signed({11'd0, hl[1]}) + $signed({11'd0, hl[0]}) - 12'sd1;
  endfunction

  logic signed [11:0] d_k[1:8];
  logic signed [11:0] f;
  assign d_k[1] = digit(odd_dly[1][3]);
  assign d_k[2] = digit(even_dly[1][3]);
  assign d_k[3] = digit(odd_dly[2][2]);
  assign d_k[4] = digit(even_dly[2][2]);
  assign d_k[5] = digit(odd_dly[3][1]);
  assign d_k[6] = digit(even_dly[3][1]);
  assign d_k[7] = digit(odd_dly[4][0]);
  assign d_k[8] = digit(even_dly[4][0]);
  assign f = $signed({11'd0, t_now[0]}) + $signed({11'd0, t_now[1]}) + $signed({11'd0, t_now[2]});

  // stage k carries weight 2^(9-k)
  logic signed [11:0] sum_raw, sum;
  assign sum_raw = 12'sd254 + (d_k[2] <<< 7) + (d_k[3] <<< 6) + (d_k[4] <<< 5) + (d_k[5] <<< 4)
                 + (d_k[6] <<< 3) + (d_k[7] <<< 2) + (d_k[8] <<< 1) + f;
  assign sum = sum_raw + 12'sd256 + (d_k[1] <<< 8);

  // ---- output register, and the count that says the pipeline has filled since reset ----
  logic [2:0] fill;
  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      D     <= 10'd0;
      DSEL  <= 1'b0;
      VALID <= 1'b0;
      fill  <= 3'd0;
    end else begin
      // the sample's own test-mode flag picks the format, so modes may change at any conversion
      if (tm_dly[3][1]) D <= sum_raw < 0 ? 10'd0 : sum_raw > 1023 ? 10'd1023 : sum_raw[9:0];
      else              D <= sum < 0 ? 10'd0 : sum > 1023 ? 10'd1023 : sum[9:0];
      // stage 1 reports the digit it used; the higher of the pair is d + 1
      DSEL  <= tm_dly[3][1] & (tm_dly[3][0] ? odd_dly[1][3][1] : odd_dly[1][3][0]);
      if (fill != 3'd6) fill <= fill + 3'd1;
      VALID <= fill == 3'd6;
    end
  end

  // ---- test-mode force: changes only at CLK rise; alternates d, d + 1 every conversion ----
  logic phase;
  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      phase <= 1'b0;
      sel_q <= 1'b0;
      FORCE <= 1'b0;
      FDH   <= 1'b0;
      FDL   <= 1'b0;
    end else begin
      phase <= TEST_EN ? ~phase : 1'b0;
      sel_q <= TEST_SEL;
      FORCE <= TEST_EN;
      // d = -1: {DH, DL} = 00; d = 0: 01; d = +1: 11
      if (!TEST_SEL) {FDH, FDL} <= phase ? 2'b01 : 2'b00;   // -1 then 0
      else           {FDH, FDL} <= phase ? 2'b11 : 2'b01;   // 0 then +1
    end
  end

endmodule
