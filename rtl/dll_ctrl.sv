// Start-up, calibration and lock controller of the Ramtine DLL, clocked by CKDIV.
// After reset it brings the regulator up, presets VCTRL to the search level and picks the delay
// band with a three-step binary search on the averaged sign of the false-lock samples, then
// releases the loop at VMID and judges lock from the tap pattern and the window comparators.
// A loop that pins at a window edge retries with the neighbouring band, every other failure
// recalibrates from preset, and the third failure in a row holds CAL_FAIL.
// The same clock steps the interpolator's selects and thermometer one unit at a time toward
// the code in the PICODE register.
module dll_ctrl #(
  parameter int REG_FAST_CYCLES   = 16,
  parameter int REG_SETTLE_CYCLES = 8,
  parameter int PRESET_CYCLES     = 4,
  parameter int STEP_SETTLE       = 4,
  parameter int WINDOW_DEFAULT    = 16,
  parameter int RELEASE_CYCLES    = 2,
  parameter int LOOP_SETTLE       = 24,
  parameter int LOCK_CYCLES       = 16,
  parameter int LOSS_SPAN         = 16,
  parameter int LOSS_LIMIT        = 8,
  parameter int ACQUIRE_LIMIT     = 64,
  parameter int RETRIES           = 2
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [7:0]  fld,
  input  logic        vhi,
  input  logic        vlo,
  input  logic        clkloss,
  output logic        regen,
  output logic        regfast,
  output logic        preset,
  output logic        fastsel,
  output logic        pd_en,
  output logic [2:0]  band,
  output logic [3:0]  sele,
  output logic [3:0]  selo,
  output logic [15:0] weight,
  output logic        lock,
  output logic        cal_fail,
  input  logic [2:0]  reg_addr,
  // The upper byte of a write carries no field.
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic [15:0] reg_wdata,
  /* verilator lint_on UNUSEDSIGNAL */
  input  logic        reg_we,
  output logic [15:0] reg_rdata
);

  typedef enum logic [3:0] {
    OFF        = 4'd0,
    REG_FAST   = 4'd1,
    REG_SETTLE = 4'd2,
    PRESET     = 4'd3,
    SEARCH     = 4'd4,
    CHECK      = 4'd5,
    RELEASE    = 4'd6,
    SETTLE     = 4'd7,
    ACQUIRE    = 4'd8,
    LOCKED     = 4'd9,
    CAL_FAIL   = 4'd10
  } state_t;

  localparam logic [2:0] ADDR_CTRL   = 3'd0;
  localparam logic [2:0] ADDR_STATUS = 3'd1;
  localparam logic [2:0] ADDR_BAND   = 3'd2;
  localparam logic [2:0] ADDR_PICODE = 3'd3;
  localparam logic [2:0] ADDR_WINDOW = 3'd4;

  localparam logic [7:0] REG_FAST_LAST   = 8'(REG_FAST_CYCLES - 1);
  localparam logic [7:0] REG_SETTLE_LAST = 8'(REG_SETTLE_CYCLES - 1);
  localparam logic [7:0] PRESET_LAST     = 8'(PRESET_CYCLES - 1);
  localparam logic [7:0] STEP_FIRST      = 8'(STEP_SETTLE);
  localparam logic [7:0] RELEASE_LAST    = 8'(RELEASE_CYCLES - 1);
  localparam logic [7:0] LOOP_SETTLE_LAST = 8'(LOOP_SETTLE - 1);
  localparam logic [7:0] ACQUIRE_LAST    = 8'(ACQUIRE_LIMIT - 1);
  localparam logic [4:0] LOCK_COUNT      = 5'(LOCK_CYCLES);
  localparam logic [5:0] LOSS_COUNT      = 6'(LOSS_LIMIT);
  localparam logic [1:0] RETRY_LIMIT     = 2'(RETRIES);
  localparam logic [5:0] WINDOW_RESET    = 6'(WINDOW_DEFAULT);

  // Reset synchroniser
  logic [1:0] reset_sync_q;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync_q <= 2'b00;
    else        reset_sync_q <= {reset_sync_q[0], 1'b1};

  assign reset_n = reset_sync_q[1];

  // Clock-loss flag
  // CLKLOSS sets the flag without a clock because CKDIV stops with the reference. The first
  // CKDIV edge that finds CLKLOSS low clears it, and the sequencer sees it set at that edge.
  // The flag has no reset of its own, since the two edges that release the synchroniser
  // already load it from CLKLOSS.
  logic clock_lost_q;

  always_ff @(posedge clk or posedge clkloss)
    if (clkloss) clock_lost_q <= 1'b1;
    else         clock_lost_q <= 1'b0;

  // Input registers
  logic [7:0] fld_q;
  logic       vhi_q;
  logic       vlo_q;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      fld_q <= 8'h00;
      vhi_q <= 1'b0;
      vlo_q <= 1'b0;
    end else begin
      fld_q <= fld;
      vhi_q <= vhi;
      vlo_q <= vlo;
    end

  // Tap pattern
  // fld_q[k-1] is tap k. A step is a low tap followed by a high one, counted from tap 1 to 8.
  logic [6:0] rising;
  logic       one_step;
  logic       multi_step;
  logic       centre_taps;
  logic       lock_pattern;
  logic       sample_slow;
  logic       false_sample;
  logic       good_sample;

  assign rising       = ~fld_q[6:0] & fld_q[7:1];
  assign multi_step   = (rising & (rising - 7'd1)) != 7'd0;
  assign one_step     = (rising != 7'd0) && !multi_step;
  assign centre_taps  = !fld_q[0] && !fld_q[1] && fld_q[5] && fld_q[6];
  assign lock_pattern = centre_taps && one_step;
  assign false_sample = (fld_q[2] && !fld_q[4]) || multi_step;
  assign good_sample  = lock_pattern && !vhi_q && !vlo_q;

  // Sign of the line delay against the period, 1 = too slow
  // A stopped line or a pattern of two steps reads as too slow, so the search never settles
  // on a dead band or on a delay beyond 2T, where tap 4 gives the wrong sign.
  assign sample_slow = !one_step || (centre_taps ? !fld_q[7] : fld_q[3]);

  // Register block
  logic       enable_q;
  logic       override_q;
  logic       hold_q;
  logic [2:0] override_band_q;
  logic [6:0] target_code_q;
  logic [5:0] window_q;
  logic       clock_lost_seen_q;
  logic       false_lock_seen_q;
  logic [3:0] loss_count_q;
  logic       restart;
  logic       disable_write;
  logic       write_ctrl;
  logic       write_status;

  assign write_ctrl    = reg_we && reg_addr == ADDR_CTRL;
  assign write_status  = reg_we && reg_addr == ADDR_STATUS;
  assign restart       = write_ctrl && reg_wdata[1];
  assign disable_write = write_ctrl && !reg_wdata[0];

  // Sequencer state
  state_t     state_q, state_d;
  logic [7:0] timer_q, timer_d;
  logic [2:0] band_q, band_d;
  logic [2:0] trial_q, trial_d;
  logic [6:0] slow_q, slow_d;
  logic [1:0] retry_q, retry_d;
  logic       relock_q, relock_d;
  logic [4:0] good_run_q, good_run_d;
  logic [LOSS_SPAN-1:0] bad_history_q, bad_history_d;
  logic [LOSS_SPAN-1:0] false_history_q, false_history_d;
  logic       loss_event;
  logic       false_event;

  // Averaging window
  logic [5:0] window;
  logic [6:0] slow_total;
  logic       window_done;
  logic       too_slow;

  assign window      = (window_q == 6'd0) ? 6'd1 : window_q;
  assign slow_total  = slow_q + {6'd0, sample_slow};
  assign window_done = timer_q >= STEP_FIRST + {2'b00, window} - 8'd1;
  assign too_slow    = {slow_total, 1'b0} > {2'b00, window};

  // Loss-of-lock histories
  function automatic logic [5:0] ones(input logic [LOSS_SPAN-1:0] bits);
    ones = '0;
    for (int i = 0; i < LOSS_SPAN; i++) ones = ones + {5'd0, bits[i]};
  endfunction

  logic [LOSS_SPAN-1:0] bad_shifted;
  logic [LOSS_SPAN-1:0] false_shifted;
  logic                 loss_trip;
  logic                 false_trip;

  assign bad_shifted   = {bad_history_q[LOSS_SPAN-2:0], !good_sample};
  assign false_shifted = {false_history_q[LOSS_SPAN-2:0], false_sample};
  assign loss_trip     = ones(bad_shifted) >= LOSS_COUNT;
  assign false_trip    = ones(false_shifted) >= LOSS_COUNT;

  logic calibrating;
  logic loop_closed;
  logic search_level;

  assign calibrating = state_q != OFF && state_q != REG_FAST && state_q != REG_SETTLE
                       && state_q != CAL_FAIL;

  always_comb begin
    state_d         = state_q;
    timer_d         = (timer_q == 8'hff) ? timer_q : timer_q + 8'd1;
    band_d          = band_q;
    trial_d         = trial_q;
    slow_d          = slow_q;
    retry_d         = retry_q;
    relock_d        = relock_q;
    good_run_d      = good_run_q;
    bad_history_d   = bad_history_q;
    false_history_d = false_history_q;
    loss_event      = 1'b0;
    false_event     = 1'b0;

    case (state_q)
      OFF:
        if (enable_q) begin
          state_d = REG_FAST;
          timer_d = '0;
        end

      REG_FAST:
        if (timer_q == REG_FAST_LAST) begin
          state_d = REG_SETTLE;
          timer_d = '0;
        end

      REG_SETTLE:
        if (timer_q == REG_SETTLE_LAST) begin
          state_d = PRESET;
          timer_d = '0;
        end

      PRESET: begin
        band_d  = override_q ? override_band_q : 3'b100;
        trial_d = 3'b100;
        slow_d  = '0;
        if (timer_q == PRESET_LAST) begin
          if (override_q) state_d = RELEASE;
          else            state_d = SEARCH;
          timer_d = '0;
        end
      end

      // One binary step per window, MSB first
      SEARCH:
        if (timer_q >= STEP_FIRST) begin
          slow_d = slow_total;
          if (window_done) begin
            band_d  = (band_q & ~(too_slow ? trial_q : 3'b000)) | (trial_q >> 1);
            trial_d = trial_q >> 1;
            slow_d  = '0;
            timer_d = '0;
            if (trial_q == 3'b001) state_d = CHECK;
          end
        end

      CHECK:
        if (timer_q >= STEP_FIRST) begin
          slow_d = slow_total;
          if (window_done) begin
            slow_d  = '0;
            timer_d = '0;
            if (too_slow && band_q == 3'd0) begin
              if (retry_q == RETRY_LIMIT) state_d = CAL_FAIL;
              else begin
                retry_d = retry_q + 2'd1;
                state_d = PRESET;
              end
            end else
              state_d = RELEASE;
          end
        end

      RELEASE:
        if (timer_q == RELEASE_LAST) begin
          state_d = SETTLE;
          timer_d = '0;
        end

      SETTLE:
        if (timer_q == LOOP_SETTLE_LAST) begin
          state_d         = ACQUIRE;
          timer_d         = '0;
          good_run_d      = '0;
          bad_history_d   = '0;
          false_history_d = '0;
        end

      ACQUIRE, LOCKED: begin
        bad_history_d   = bad_shifted;
        false_history_d = false_shifted;
        if (!good_sample)                 good_run_d = '0;
        else if (good_run_q != LOCK_COUNT) good_run_d = good_run_q + 5'd1;

        if (loss_trip || (state_q == ACQUIRE && timer_q == ACQUIRE_LAST)) begin
          loss_event  = state_q == LOCKED;
          false_event = false_trip;
          timer_d     = '0;
          if (state_q == LOCKED) relock_d = 1'b1;
          if (retry_q == RETRY_LIMIT) begin
            // After a loss of lock the input may have moved by more bands than the retries
            // can step, so their first exhaustion searches again instead of failing.
            if (relock_q) begin
              state_d  = PRESET;
              retry_d  = '0;
              relock_d = 1'b0;
            end else
              state_d = CAL_FAIL;
          end else begin
            retry_d = retry_q + 2'd1;
            state_d = PRESET;
            // A loop pinned at a window edge moves to the next band and is released again.
            if (loss_trip && !false_trip && !override_q) begin
              if (vhi_q && band_q != 3'd0) begin
                band_d  = band_q - 3'd1;
                state_d = RELEASE;
              end else if (vlo_q && !vhi_q && band_q != 3'd7) begin
                band_d  = band_q + 3'd1;
                state_d = RELEASE;
              end
            end
          end
        end else if (state_q == ACQUIRE && good_sample && good_run_q == LOCK_COUNT - 5'd1) begin
          state_d  = LOCKED;
          timer_d  = '0;
          retry_d  = '0;
          relock_d = 1'b0;
        end
      end

      CAL_FAIL: ;

      default: begin
        state_d = OFF;
        timer_d = '0;
      end
    endcase

    // Clock loss, restart and disable
    if (clock_lost_q && calibrating) begin
      state_d  = PRESET;
      timer_d  = '0;
      retry_d  = '0;
      relock_d = 1'b0;
    end
    if (restart && (calibrating || state_q == CAL_FAIL)) begin
      state_d  = PRESET;
      timer_d  = '0;
      retry_d  = '0;
      relock_d = 1'b0;
    end
    if (!enable_q || disable_write) begin
      state_d  = OFF;
      timer_d  = '0;
      retry_d  = '0;
      relock_d = 1'b0;
    end
  end

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      state_q         <= OFF;
      timer_q         <= '0;
      band_q          <= '0;
      trial_q         <= 3'b100;
      slow_q          <= '0;
      retry_q         <= '0;
      relock_q        <= 1'b0;
      good_run_q      <= '0;
      bad_history_q   <= '0;
      false_history_q <= '0;
    end else begin
      state_q         <= state_d;
      timer_q         <= timer_d;
      band_q          <= band_d;
      trial_q         <= trial_d;
      slow_q          <= slow_d;
      retry_q         <= retry_d;
      relock_q        <= relock_d;
      good_run_q      <= good_run_d;
      bad_history_q   <= bad_history_d;
      false_history_q <= false_history_d;
    end

  // Analog controls, registered from the next state
  logic regen_q, regfast_q, preset_q, fastsel_q, pd_en_q, lock_q, cal_fail_q;

  assign loop_closed  = state_d == SETTLE || state_d == ACQUIRE || state_d == LOCKED;
  assign search_level = state_d == REG_FAST || state_d == REG_SETTLE || state_d == PRESET
                        || state_d == SEARCH || state_d == CHECK;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      regen_q    <= 1'b0;
      regfast_q  <= 1'b0;
      preset_q   <= 1'b1;
      fastsel_q  <= 1'b0;
      pd_en_q    <= 1'b0;
      lock_q     <= 1'b0;
      cal_fail_q <= 1'b0;
    end else begin
      regen_q    <= state_d != OFF;
      regfast_q  <= state_d == REG_FAST;
      preset_q   <= !loop_closed;
      fastsel_q  <= search_level;
      pd_en_q    <= loop_closed;
      lock_q     <= state_d == LOCKED;
      cal_fail_q <= state_d == CAL_FAIL;
    end

  assign regen    = regen_q;
  assign regfast  = regfast_q;
  assign preset   = preset_q;
  assign fastsel  = fastsel_q;
  assign band     = band_q;
  assign cal_fail = cal_fail_q;

  // These two drop as soon as CLKLOSS rises, without waiting for a clock that may not come.
  assign pd_en = pd_en_q && !clock_lost_q;
  assign lock  = lock_q && !clock_lost_q;

  // Register writes and status
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      enable_q          <= 1'b1;
      override_q        <= 1'b0;
      hold_q            <= 1'b0;
      override_band_q   <= '0;
      target_code_q     <= '0;
      window_q          <= WINDOW_RESET;
      clock_lost_seen_q <= 1'b0;
      false_lock_seen_q <= 1'b0;
      loss_count_q      <= '0;
    end else begin
      if (write_ctrl) begin
        enable_q   <= reg_wdata[0];
        override_q <= reg_wdata[2];
        hold_q     <= reg_wdata[3];
      end
      if (reg_we && reg_addr == ADDR_BAND)   override_band_q <= reg_wdata[6:4];
      if (reg_we && reg_addr == ADDR_PICODE) target_code_q   <= reg_wdata[6:0];
      if (reg_we && reg_addr == ADDR_WINDOW) window_q        <= reg_wdata[5:0];

      // Status bits set by events win over a clear in the same cycle.
      if (write_status && reg_wdata[2]) clock_lost_seen_q <= 1'b0;
      if (clock_lost_q)                 clock_lost_seen_q <= 1'b1;
      if (write_status && reg_wdata[3]) false_lock_seen_q <= 1'b0;
      if (false_event)                  false_lock_seen_q <= 1'b1;
      if (write_status && reg_wdata[7:4] != 4'd0) loss_count_q <= '0;
      else if (loss_event && loss_count_q != 4'hf) loss_count_q <= loss_count_q + 4'd1;
    end

  // Interpolator code decode
  // code[6:5] is the pair, code[4] the odd segment and code[3:0] the fine step.
  function automatic logic [3:0] even_select(input logic [1:0] pair);
    even_select = 4'b0001 << pair;
  endfunction

  function automatic logic [3:0] odd_select(input logic [1:0] pair, input logic odd);
    odd_select = 4'b0001 << (pair + {1'b0, odd});
  endfunction

  function automatic logic [15:0] even_weight(input logic odd, input logic [3:0] fine);
    logic [4:0] units;
    units = odd ? 5'd16 - {1'b0, fine} : {1'b0, fine};
    for (int i = 0; i < 16; i++) even_weight[i] = 5'(i) < units;
  endfunction

  // Interpolator stepping
  // The applied code moves one code a cycle, the shorter way round, toward the target. A code
  // step that changes a select takes two cycles, because a select may only change while its
  // pair carries no weight (SELE with every unit low, SELO with every unit high).
  logic [6:0]  code_q, code_d;
  logic [3:0]  sele_q, sele_d;
  logic [3:0]  selo_q, selo_d;
  logic [15:0] weight_q, weight_d;
  logic        settled;
  logic [6:0]  distance;
  logic        step_down;
  logic [3:0]  goal_sele;
  logic [3:0]  goal_selo;
  logic [15:0] goal_weight;
  logic [15:0] weight_up;
  logic [15:0] weight_down;

  assign settled   = sele_q == even_select(code_q[6:5])
                     && selo_q == odd_select(code_q[6:5], code_q[4])
                     && weight_q == even_weight(code_q[4], code_q[3:0]);
  assign distance  = target_code_q - code_q;
  assign step_down = distance[6];

  always_comb
    if (!settled || hold_q || distance == 7'd0) code_d = code_q;
    else if (step_down)                         code_d = code_q - 7'd1;
    else                                        code_d = code_q + 7'd1;

  assign goal_sele   = even_select(code_d[6:5]);
  assign goal_selo   = odd_select(code_d[6:5], code_d[4]);
  assign goal_weight = even_weight(code_d[4], code_d[3:0]);
  assign weight_up   = {weight_q[14:0], 1'b1};
  assign weight_down = {1'b0, weight_q[15:1]};

  always_comb begin
    sele_d   = sele_q;
    selo_d   = selo_q;
    weight_d = weight_q;
    if (sele_q != goal_sele && weight_q == 16'h0000)
      sele_d = goal_sele;
    else if (selo_q != goal_selo && weight_q == 16'hffff)
      selo_d = goal_selo;
    else if ((goal_weight & ~weight_q) != 16'h0000)
      weight_d = weight_up;
    else if (goal_weight != weight_q)
      weight_d = weight_down;
  end

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      code_q   <= '0;
      sele_q   <= 4'b0001;
      selo_q   <= 4'b0001;
      weight_q <= '0;
    end else begin
      code_q   <= code_d;
      sele_q   <= sele_d;
      selo_q   <= selo_d;
      weight_q <= weight_d;
    end

  assign sele   = sele_q;
  assign selo   = selo_q;
  assign weight = weight_q;

  // Read data, one cycle after the address
  logic [15:0] read_d, read_q;

  always_comb
    case (reg_addr)
      ADDR_CTRL:   read_d = {12'd0, hold_q, override_q, 1'b0, enable_q};
      ADDR_STATUS: read_d = {2'd0, retry_q, state_q, loss_count_q, false_lock_seen_q,
                             clock_lost_seen_q, cal_fail_q, lock};
      ADDR_BAND:   read_d = {9'd0, override_band_q, 1'b0, band_q};
      ADDR_PICODE: read_d = {1'b0, code_q, 1'b0, target_code_q};
      ADDR_WINDOW: read_d = {10'd0, window_q};
      default:     read_d = 16'd0;
    endcase

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) read_q <= '0;
    else          read_q <= read_d;

  assign reg_rdata = read_q;

endmodule
