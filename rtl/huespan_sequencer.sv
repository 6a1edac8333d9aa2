// Start-up sequencer, calibration and lock detection

`timescale 1ns / 1ps

module huespan_sequencer #(
  parameter int BiasWait     = 1024,   // ref cycles for the bias and its ring low-pass, see huespan_logic
  parameter int PresetWait   = 4096,   // ref cycles for vctrl to settle on a preset tap: 47 us to 1 mV at ss_hot
  parameter int BandWait     = 32,     // ref cycles after a band change
  parameter int CountLength  = 1024,   // ref cycles of each frequency count
  parameter int LockCycles   = 1024,   // ref cycles without a slip to claim lock
  parameter int AcquireLimit = 65536,  // ref cycles allowed to lock before recalibrating
  parameter int TrimProduct  = 4750    // (10 + trim) x count span per 1024 cycles, see the interface document
) (
  input  logic        clk,
  input  logic        rst_n,

  input  logic [7:0]  increment,
  input  logic [12:0] ratio,
  input  logic [9:0]  drift,

  input  logic [3:0]  band_value,
  input  logic [4:0]  trim_value,
  input  logic        manual_band,
  input  logic        manual_trim,
  input  logic        loop_open,
  input  logic        relock,
  input  logic        power_down,

  output logic [3:0]  band,
  output logic [4:0]  trim,
  output logic        pre_mid,
  output logic        pre_lo,
  output logic        pre_hi,
  output logic        closed,
  output logic        ratio_hold,
  output logic [12:0] ratio_run,
  output logic [12:0] ratio_count,
  output logic        obuf_en,
  output logic        bias_pd,

  output logic        lock,
  output logic        lost,
  output logic        cal_err,
  output logic        spread_allowed,
  output logic        calibrating,
  output logic [15:0] last_count,
  output logic [15:0] count_lo,
  output logic [15:0] count_hi
);

  typedef enum logic [4:0] {
    Off, Bias, Open, Preset, BandSettle, BandCount, LowSettle, LowCount, HighSettle, HighCount,
    MidSettle, MidCount, Check, Judge, Trim, Acquire, Locked, Park
  } state_t;

  localparam logic [19:0] BiasLoad    = 20'(BiasWait - 1);
  localparam logic [19:0] PresetLoad  = 20'(PresetWait - 1);
  localparam logic [19:0] BandLoad    = 20'(BandWait - 1);
  localparam logic [19:0] CountLoad   = 20'(CountLength - 1);
  localparam logic [19:0] AcquireLoad = 20'(AcquireLimit - 1);
  localparam logic [19:0] LockLoad    = 20'(LockCycles);
  localparam logic [15:0] TrimScaled  = 16'(TrimProduct * CountLength / 1024);
  localparam logic [12:0] MarginFloor = 13'd21;    // 0.5 % in units of 2^-12

  state_t      state;
  logic [19:0] timer;
  logic [15:0] count;
  logic [15:0] count_sum;
  logic [20:0] target_count;
  logic [20:0] distance;
  logic [20:0] best_distance;
  logic [5:0]  ratio_rounded;
  logic [3:0]  best_band;
  logic [15:0] mid_previous;
  logic [15:0] mid_kept;
  logic [15:0] mid_below;
  logic [15:0] mid_above;
  logic [15:0] mid_first;
  logic [15:0] mid_step;
  logic        mid_apart;
  logic [12:0] ratio_cal;
  logic [12:0] ratio_seen;
  logic        recheck;
  logic        locked;
  logic        neighbour_done;
  logic        try_neighbour;
  logic        loop_kept;

  logic [28:0] product_lo, product_hi;
  logic [26:0] product_target;
  logic [28:0] gain;
  logic [15:0] span;
  logic [28:0] trim_target;
  logic [12:0] margin;
  logic [41:0] edge_lo, edge_hi, centre;
  logic [2:0]  step;
  logic [28:0] factor_a;
  logic [15:0] factor_b;
  logic [41:0] product;
  logic        above_low, below_high, in_window;

  logic [34:0] trim_acc;
  logic [34:0] trim_error;
  logic [34:0] best_error;
  logic [4:0]  candidate;
  logic [4:0]  best_trim;

  logic        slip;
  logic [19:0] stable;

  // Count with the divider on an integer ratio, the nearest to N inside 8..16. A fractional
  // word steps once a ref cycle but is taken once a fb cycle, so with the loop open its mean
  // division is not N, and the counts would be off by up to 1 %.
  assign ratio_rounded = 6'(ratio_cal[12:8]) + 6'(ratio_cal[7]);
  always_comb begin
    if (ratio_rounded < 6'd8)
      ratio_count = 13'd8 << 8;
    else if (ratio_rounded > 6'd16)
      ratio_count = 13'd16 << 8;
    else
      ratio_count = {ratio_rounded[4:0], 8'd0};
  end

  // count fb rises over a window, saturating
  assign count_sum = (count > 16'hFFFF - {8'd0, increment}) ? 16'hFFFF : count + {8'd0, increment};

  // compare count x N_count with CountLength x N in the band search, without the 1/256 bits
  assign target_count = 21'((29'(ratio_cal) * 29'(CountLength)) >> 8);
  assign distance     = (product[28:8] > target_count) ? product[28:8] - target_count
                                                       : target_count - product[28:8];

  // The fb count is read on ref fall, away from the locked edge, so a locked loop gives
  // exactly one fb rise a cycle and any other count is a slip.
  assign slip = closed && increment != 8'd1;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      stable <= '0;
    else if (!closed || slip)
      stable <= '0;
    else if (stable != 20'hFFFFF)
      stable <= stable + 20'd1;
  end

  // check lo x (1 + m) <= target <= hi x (1 - m), with m = drift + 0.5 %
  assign margin  = {3'd0, drift} + MarginFloor;
  assign centre  = {3'd0, product_target, 12'd0};

  // share one multiplier over the check's six products and the band search
  always_comb begin
    case (step)
      3'd0:    begin factor_a = 29'(state == Check ? count_lo : count_sum);
                     factor_b = 16'(ratio_count);                                       end
      3'd1:    begin factor_a = 29'(count_hi);   factor_b = 16'(ratio_count);           end
      3'd2:    begin factor_a = 29'(span);       factor_b = 16'(ratio_count);           end
      3'd3:    begin factor_a = 29'(ratio);      factor_b = TrimScaled;                 end
      3'd4:    begin factor_a = product_lo;      factor_b = 16'(13'd4096 + margin);     end
      default: begin factor_a = product_hi;      factor_b = 16'(13'd4096 - margin);     end
    endcase
  end

  assign product = 42'(45'(factor_a) * 45'(factor_b));

  assign above_low  = edge_lo <= centre;
  assign below_high = centre <= edge_hi;
  assign in_window  = above_low && below_high;

  // A band that misses the window on one side only may leave the target to the next band on
  // that side. One that misses on both sides has a window narrower than the margin, as its
  // neighbours will, so none is tried.
  assign try_neighbour = !recheck && !neighbour_done
                         && ((above_low && !below_high && band != 4'd15)
                             || (!above_low && below_high && band != 4'd0));

  assign span = count_hi - count_lo;

  // The vmid count is taken again after the vhi count and compared with the band search's
  // count of the same band. Two counts of a steady ring differ by at most one edge, so the
  // sequence restarts only on more than one edge and more than 0.1 %: the ring moved between
  // them, as it does while the bias low-pass is still settling.
  assign mid_first = (band == best_band) ? mid_kept : (band > best_band) ? mid_above : mid_below;
  assign mid_step  = (count_sum > mid_first) ? count_sum - mid_first : mid_first - count_sum;
  assign mid_apart = mid_step > 16'd1 && 26'(mid_step) * 26'd1000 > 26'(mid_first);

  // Keep the divider on the ratio in use while a new one is judged, so that a ratio that fails
  // the window check never reaches the closed loop.
  assign loop_kept  = state == Acquire || state == Locked
                      || (recheck && (state == Check || state == Judge || state == Trim));
  assign ratio_hold = loop_kept && (ratio != ratio_seen
                                    || (recheck && (state == Check || state == Judge)));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      ratio_run <= '0;
    else if (!ratio_hold)
      ratio_run <= ratio;
  end

  assign trim_error = (trim_acc > {6'd0, trim_target}) ? trim_acc - {6'd0, trim_target}
                                                        : {6'd0, trim_target} - trim_acc;

  // step the sequencer
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state          <= Bias;
      timer          <= BiasLoad;
      count          <= '0;
      best_distance  <= '1;
      best_band      <= '0;
      mid_previous   <= '0;
      mid_kept       <= '0;
      mid_below      <= '0;
      mid_above      <= '0;
      band           <= '0;
      trim           <= 5'd11;
      ratio_cal      <= '0;
      ratio_seen     <= '0;
      recheck        <= 1'b0;
      locked         <= 1'b0;
      neighbour_done <= 1'b0;
      lost           <= 1'b0;
      cal_err        <= 1'b0;
      last_count     <= '0;
      count_lo       <= '0;
      count_hi       <= '0;
      product_lo     <= '0;
      product_hi     <= '0;
      product_target <= '0;
      gain           <= '0;
      edge_lo        <= '0;
      edge_hi        <= '0;
      step           <= '0;
      trim_target    <= '0;
      trim_acc       <= '0;
      best_error     <= '1;
      candidate      <= '0;
      best_trim      <= 5'd11;
      obuf_en        <= 1'b0;
    end else begin
      lost <= 1'b0;
      step <= '0;
      if (lock)
        obuf_en <= 1'b1;

      if (power_down) begin
        state   <= Off;
        locked  <= 1'b0;
        recheck <= 1'b0;
        obuf_en <= 1'b0;
      end else if (closed && locked && slip) begin
        // open the loop and recalibrate after a lost lock
        lost    <= 1'b1;
        locked  <= 1'b0;
        recheck <= 1'b0;
        state   <= Open;
      end else if ((relock && state != Off && state != Bias)
                   || (loop_open && !(state == Off || state == Bias || state == Open
                                      || state == Preset || state == Park))) begin
        locked  <= 1'b0;
        recheck <= 1'b0;
        state   <= Open;
      end else begin
        case (state)
          Off: begin
            state <= Bias;
            timer <= BiasLoad;
          end

          Bias: begin
            if (timer == 0) begin
              state <= Preset;
              timer <= PresetLoad;
            end else
              timer <= timer - 20'd1;
          end

          Open: begin
            state <= Preset;
            timer <= PresetLoad;
          end

          Preset: begin
            ratio_cal <= ratio;
            if (timer != 0)
              timer <= timer - 20'd1;
            else if (loop_open) begin
              if (manual_band)
                band <= band_value;
              state <= Park;
              timer <= CountLoad;
              count <= '0;
            end else if (manual_band) begin
              // count the given band once at vmid, for the repeated vmid count
              band           <= band_value;
              neighbour_done <= 1'b1;
              state          <= BandSettle;
              timer          <= BandLoad;
            end else begin
              band           <= '0;
              best_distance  <= '1;
              neighbour_done <= 1'b0;
              state          <= BandSettle;
              timer          <= BandLoad;
            end
          end

          Park: begin
            ratio_cal <= ratio;
            if (!loop_open) begin
              state <= Preset;
              timer <= PresetLoad;
            end else if (timer == 0) begin
              last_count <= count_sum;
              count      <= '0;
              timer      <= CountLoad;
              if (manual_band)
                band <= band_value;
            end else begin
              count <= count_sum;
              timer <= timer - 20'd1;
            end
          end

          BandSettle, LowSettle, HighSettle, MidSettle: begin
            if (ratio != ratio_cal) begin
              state <= Preset;
              timer <= PresetLoad;
            end else if (timer != 0)
              timer <= timer - 20'd1;
            else begin
              count <= '0;
              timer <= CountLoad;
              case (state)
                BandSettle: state <= BandCount;
                LowSettle:  state <= LowCount;
                HighSettle: state <= HighCount;
                default:    state <= MidCount;
              endcase
            end
          end

          BandCount, LowCount, HighCount, MidCount: begin
            if (ratio != ratio_cal) begin
              state <= Preset;
              timer <= PresetLoad;
            end else if (timer != 0) begin
              count <= count_sum;
              timer <= timer - 20'd1;
            end else begin
              last_count <= count_sum;
              timer      <= PresetLoad;
              case (state)
                BandCount: begin
                  // keep the band whose count at vmid is nearest the window length, with its
                  // own count and those of the bands beside it
                  mid_previous <= count_sum;
                  if (distance < best_distance || manual_band) begin
                    best_distance <= distance;
                    best_band     <= band;
                    mid_kept      <= count_sum;
                    mid_below     <= mid_previous;
                  end else if (band == best_band + 4'd1)
                    mid_above <= count_sum;
                  if (manual_band)
                    state <= LowSettle;
                  else if (band == 4'd15) begin
                    band  <= (distance < best_distance) ? band : best_band;
                    state <= LowSettle;
                  end else begin
                    band  <= band + 4'd1;
                    state <= BandSettle;
                    timer <= BandLoad;
                  end
                end
                LowCount: begin
                  count_lo <= count_sum;
                  state    <= HighSettle;
                end
                HighCount: begin
                  count_hi <= count_sum;
                  state    <= MidSettle;
                end
                default: begin
                  // restart the counts from the vmid preset when the ring has moved
                  if (mid_apart)
                    state <= Preset;
                  else begin
                    recheck <= 1'b0;
                    state   <= Check;
                  end
                end
              endcase
            end
          end

          Check: begin
            ratio_seen     <= ratio;
            product_target <= 27'(ratio) * 27'(CountLength);
            step           <= step + 3'd1;
            case (step)
              3'd0: product_lo  <= 29'(product);
              3'd1: product_hi  <= 29'(product);
              3'd2: gain        <= (count_hi > count_lo) ? 29'(product) : '0;
              3'd3: trim_target <= 29'(product);
              3'd4: edge_lo     <= product;
              default: begin
                edge_hi <= product;
                state   <= Judge;
              end
            endcase
          end

          Judge: begin
            trim_acc   <= 35'(gain) * 35'd10;
            best_error <= '1;
            candidate  <= '0;
            if (recheck && !in_window) begin
              // recalibrate when the new ratio leaves the band's window
              locked  <= 1'b0;
              recheck <= 1'b0;
              state   <= Open;
            end else if (try_neighbour) begin
              // Count the neighbour on the target's side at vlo and vhi and check it once.
              // Adding 15 steps down, so one adder serves both ways.
              band           <= band + (below_high ? 4'hF : 4'h1);
              neighbour_done <= 1'b1;
              state          <= LowSettle;
              timer          <= PresetLoad;
            end else begin
              // a recheck reaches here only inside the window, and clears cal_err
              cal_err <= !in_window;
              state   <= Trim;
            end
          end

          Trim: begin
            // keep the trim whose (10 + trim) x gain is nearest the typical loop gain
            if (trim_error < best_error) begin
              best_error <= trim_error;
              best_trim  <= candidate;
            end
            trim_acc  <= trim_acc + {6'd0, gain};
            candidate <= candidate + 5'd1;
            if (candidate == 5'd31) begin
              if (manual_trim)
                trim <= trim_value;
              else
                trim <= (trim_error < best_error) ? candidate : best_trim;
              timer <= AcquireLoad;
              if (recheck) begin
                recheck <= 1'b0;
                if (locked)
                  state <= Locked;
                else
                  state <= Acquire;
              end else
                state <= Acquire;
            end
          end

          Acquire: begin
            if (ratio != ratio_seen) begin
              recheck <= 1'b1;
              state   <= Check;
            end else if (stable >= LockLoad && !cal_err) begin
              locked <= 1'b1;
              state  <= Locked;
            end else if (timer == 0)
              state <= Open;
            else
              timer <= timer - 20'd1;
          end

          Locked: begin
            if (ratio != ratio_seen) begin
              recheck <= 1'b1;
              state   <= Check;
            end
          end

          default: state <= Open;
        endcase
      end
    end
  end

  // drive the analog core from the state, one cycle behind it
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      pre_mid <= 1'b0;
      pre_lo  <= 1'b0;
      pre_hi  <= 1'b0;
      closed  <= 1'b0;
      bias_pd <= 1'b0;
    end else begin
      pre_lo  <= state == LowSettle || state == LowCount;
      pre_hi  <= state == HighSettle || state == HighCount;
      pre_mid <= state == Preset || state == BandSettle || state == BandCount
                 || state == MidSettle || state == MidCount || state == Park
                 || (!recheck && (state == Check || state == Judge || state == Trim));
      closed  <= state == Acquire || state == Locked
                 || (recheck && (state == Check || state == Judge || state == Trim));
      bias_pd <= state == Off;
    end
  end

  assign lock           = locked && !cal_err;
  // hold the ramp at delta = 0 while a newly applied ratio is being checked
  assign spread_allowed = lock && (ratio == ratio_seen) && state != Check && state != Judge;
  assign calibrating    = !closed && state != Off && state != Park;

endmodule
