// Register block

`timescale 1ns / 1ps

module huespan_regs #(
  parameter logic [12:0] RatioReset = 13'd4086,  // 15 + 246/256, 798 MHz
  parameter logic [8:0]  DepthReset = 9'd327,    // 0.499 %
  parameter logic [10:0] HalfReset  = 11'd794,
  parameter logic [9:0]  DriftReset = 10'd123    // 3.0 %
) (
  input  logic        clk,
  input  logic        rst_n,

  // APB
  input  logic [7:0]  paddr,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,

  // status from the sequencer
  input  logic        lock,
  input  logic        lost,
  input  logic        cal_err,
  input  logic [3:0]  band,
  input  logic [4:0]  trim,
  input  logic [15:0] last_count,
  input  logic [15:0] count_lo,
  input  logic [15:0] count_hi,
  input  logic        calibrating,
  input  logic        spreading,

  // shadow values for the spread
  output logic [12:0] ratio_shadow,
  output logic        enable_shadow,
  output logic [10:0] half_shadow,
  output logic [21:0] quotient_shadow,
  output logic [10:0] remainder_shadow,
  output logic        shadow_ready,
  input  logic        shadow_taken,

  // control
  output logic [3:0]  band_value,
  output logic [4:0]  trim_value,
  output logic        manual_band,
  output logic        manual_trim,
  output logic        loop_open,
  output logic        relock,
  output logic        power_down,
  output logic [9:0]  drift
);

  localparam logic [7:0] AddrRatio  = 8'h00;
  localparam logic [7:0] AddrSsc    = 8'h04;
  localparam logic [7:0] AddrCtrl   = 8'h08;
  localparam logic [7:0] AddrStatus = 8'h0C;
  localparam logic [7:0] AddrDrift  = 8'h10;
  localparam logic [7:0] AddrCounts = 8'h14;

  localparam logic [12:0] RatioMin = 13'd2048;
  localparam logic [12:0] RatioMax = 13'd4096;
  localparam logic [9:0]  DepthMax = 10'd327;

  logic        access, write, read;
  logic        ratio_bad, half_bad, depth_over, address_bad;
  logic        ratio_write, ssc_write;
  logic [9:0]  depth_field;
  logic [10:0] half_field;

  logic        lost_sticky, ratio_refused, depth_clamped, half_refused, address_error;
  logic        pending, start, busy;
  logic [4:0]  steps_left;
  logic [21:0] dividend;
  logic [8:0]  depth_shadow;
  logic [10:0] partial;
  logic [20:0] quotient_work;
  logic [11:0] partial_shifted;
  logic [11:0] count_shown;

  assign access = psel && penable;
  assign write  = access && pwrite;
  assign read   = access && !pwrite;
  assign pready = 1'b1;

  // check each write
  assign depth_field = pwdata[13:4];
  assign half_field  = pwdata[26:16];
  assign ratio_bad   = (pwdata[31:13] != 19'd0) || (pwdata[12:0] < RatioMin)
                       || (pwdata[12:0] > RatioMax);
  assign half_bad    = (half_field == 11'd0);
  assign depth_over  = (depth_field > DepthMax);
  always_comb begin
    case (paddr)
      AddrRatio, AddrSsc, AddrCtrl, AddrStatus, AddrDrift: address_bad = 1'b0;
      AddrCounts: address_bad = pwrite;
      default:    address_bad = 1'b1;
    endcase
  end

  assign ratio_write = write && paddr == AddrRatio && !ratio_bad;
  assign ssc_write   = write && paddr == AddrSsc && !half_bad;

  assign pslverr = access && (address_bad
                              || (pwrite && paddr == AddrRatio && ratio_bad)
                              || (pwrite && paddr == AddrSsc && half_bad));

  // write the registers
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ratio_shadow  <= RatioReset;
      enable_shadow <= 1'b0;
      depth_shadow  <= DepthReset;
      half_shadow   <= HalfReset;
      band_value    <= 4'd0;
      trim_value    <= 5'd11;
      manual_band   <= 1'b0;
      manual_trim   <= 1'b0;
      loop_open     <= 1'b0;
      relock        <= 1'b0;
      power_down    <= 1'b0;
      drift         <= DriftReset;
    end else begin
      relock <= 1'b0;
      if (ratio_write)
        ratio_shadow <= pwdata[12:0];
      if (ssc_write) begin
        enable_shadow <= pwdata[0];
        depth_shadow  <= depth_over ? DepthMax[8:0] : depth_field[8:0];
        half_shadow   <= half_field;
      end
      if (write && paddr == AddrCtrl) begin
        band_value  <= pwdata[3:0];
        trim_value  <= pwdata[8:4];
        manual_band <= pwdata[9];
        manual_trim <= pwdata[10];
        loop_open   <= pwdata[11];
        relock      <= pwdata[12];
        power_down  <= pwdata[13];
      end
      if (write && paddr == AddrDrift)
        drift <= pwdata[9:0];
    end
  end

  // keep the sticky flags, a set winning over a clear in the same cycle
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      lost_sticky   <= 1'b0;
      ratio_refused <= 1'b0;
      depth_clamped <= 1'b0;
      half_refused  <= 1'b0;
      address_error <= 1'b0;
    end else begin
      if (write && paddr == AddrStatus) begin
        if (pwdata[1]) lost_sticky   <= 1'b0;
        if (pwdata[3]) ratio_refused <= 1'b0;
        if (pwdata[4]) depth_clamped <= 1'b0;
        if (pwdata[5]) half_refused  <= 1'b0;
        if (pwdata[6]) address_error <= 1'b0;
      end
      if (lost)
        lost_sticky <= 1'b1;
      if (write && paddr == AddrRatio && ratio_bad)
        ratio_refused <= 1'b1;
      if (write && paddr == AddrSsc && !half_bad && depth_over)
        depth_clamped <= 1'b1;
      if (write && paddr == AddrSsc && half_bad)
        half_refused <= 1'b1;
      if (access && address_bad)
        address_error <= 1'b1;
    end
  end

  // read back; STATUS shows the last count saturated to 12 bits
  assign count_shown = (last_count > 16'd4095) ? 12'hFFF : last_count[11:0];

  always_comb begin
    prdata = '0;
    if (read) begin
      case (paddr)
        AddrRatio:  prdata = {19'd0, ratio_shadow};
        AddrSsc:    prdata = {5'd0, half_shadow, 2'd0, 1'b0, depth_shadow, 3'd0, enable_shadow};
        AddrCtrl:   prdata = {18'd0, power_down, 1'b0, loop_open, manual_trim, manual_band,
                              trim_value, band_value};
        AddrStatus: prdata = {count_shown, 2'd0, spreading,
                              calibrating, trim, band, address_error, half_refused,
                              depth_clamped, ratio_refused, cal_err, lost_sticky, lock};
        AddrDrift:  prdata = {22'd0, drift};
        AddrCounts: prdata = {count_hi, count_lo};
        default:    prdata = '0;
      endcase
    end
  end

  // Divide A = N x D by the half-period for the spread's step, restoring one bit a cycle.
  // The shadow is offered to the ramp only once its step is ready.
  assign partial_shifted = {partial, dividend[21]};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      pending          <= 1'b1;
      start            <= 1'b1;
      busy             <= 1'b0;
      steps_left       <= '0;
      dividend         <= '0;
      partial          <= '0;
      quotient_work    <= '0;
      quotient_shadow  <= '0;
      remainder_shadow <= '0;
    end else begin
      if (ratio_write || ssc_write) begin
        pending <= 1'b1;
        start   <= 1'b1;
        busy    <= 1'b0;
      end else if (start) begin
        start      <= 1'b0;
        busy       <= 1'b1;
        steps_left <= 5'd22;
        dividend   <= 22'(ratio_shadow) * 22'(depth_shadow);
        partial    <= '0;
      end else if (busy) begin
        if (partial_shifted >= {1'b0, half_shadow}) begin
          partial       <= 11'(partial_shifted - {1'b0, half_shadow});
          quotient_work <= {quotient_work[19:0], 1'b1};
        end else begin
          partial       <= partial_shifted[10:0];
          quotient_work <= {quotient_work[19:0], 1'b0};
        end
        dividend   <= dividend << 1;
        steps_left <= steps_left - 5'd1;
        if (steps_left == 5'd1) begin
          busy <= 1'b0;
          if (partial_shifted >= {1'b0, half_shadow}) begin
            quotient_shadow  <= {quotient_work[20:0], 1'b1};
            remainder_shadow <= 11'(partial_shifted - {1'b0, half_shadow});
          end else begin
            quotient_shadow  <= {quotient_work[20:0], 1'b0};
            remainder_shadow <= partial_shifted[10:0];
          end
        end
      end else if (shadow_taken) begin
        pending <= 1'b0;
      end
    end
  end

  assign shadow_ready = pending && !start && !busy;

endmodule
