// Timed real-number model of ophel-macro for chip simulation, each sense amplifier trimmed by the calibrator.
`timescale 1ps / 1fs

module ophel_macro #(
  parameter        TABLE        = "model/tables/tt.txt",  // parameters of one corner (untyped, since Icarus cannot pass a string parameter on)
  parameter real   OFFSET0_MV   = 0.0,  // own offset of each amplifier at the reset code, on top of the
  parameter real   OFFSET1_MV   = 0.0,  // corner's systematic offset
  parameter real   OFFSET2_MV   = 0.0,
  parameter real   OFFSET3_MV   = 0.0,
  parameter bit    NOISY        = 1'b1,  // Gaussian input noise on every decision
  parameter int    NOISE_SEED   = 1,
  parameter int    WAKE_CYCLES  = 4   // whole cycles with the bias on before an access
) (
  input  wire        CLK,
  input  wire        RST_N,
  input  wire        CE,
  input  wire        WE,
  input  wire  [5:0] A,
  input  wire  [3:0] DIN,
  input  wire        SLEEP,
  output logic [3:0] DOUT,
  output wire        READY,
  input  real        VREF
`ifdef USE_POWER_PINS
  ,
  inout  wire        VDD,
  inout  wire        VSS
`endif
);

  localparam int  AMPLIFIERS = 4;
  localparam int  WORDS = 64;
  localparam int  RESET_CODE = 16;
  localparam real VREF_NOMINAL_V = 1.00;
  localparam real VREF_TOLERANCE = 0.02;
  localparam real SPLIT_REFERENCE_MV = 100.0;
  localparam real SMALLEST_SPLIT_MV = 1.0e-3;  // keeps a balanced latch's delay finite

  // CORNER PARAMETERS
  string corner;
  real   vdd_v, temp_c, vref_v;
  real   t_clk_wl_ps, t_wl_sae_ps;
  real   i_cell_ua, c_line_ff;
  real   t_sense_100mv_ps, t_sense_tau_ps;
  real   t_dout_rise_ps, t_dout_fall_ps;
  real   read_power_uw, standby_ua;
  real   trip_code0_mv, trip_code16_mv, trip_code31_mv;
  real   noise_uv;
  bit    table_read = 1'b0;

  // Every name must appear exactly once, so a table cut short or written twice fails here.
  localparam int NUMBERS = 17;

  initial begin : read_table
    string names [NUMBERS];
    string line, name, text;
    real   values [NUMBERS];
    bit    seen [NUMBERS];
    real   value;
    int    handle, found;
    names = '{"vdd_v", "temp_c", "vref_v", "t_clk_wl_ps", "t_wl_sae_ps", "i_cell_ua", "c_line_ff",
              "t_sense_100mv_ps", "t_sense_tau_ps", "t_dout_rise_ps", "t_dout_fall_ps", "read_power_uw",
              "standby_ua", "trip_code0_mv", "trip_code16_mv", "trip_code31_mv", "noise_uv"};
    corner = "";
    handle = $fopen(TABLE, "r");
    if (handle == 0) $fatal(1, "cannot open the parameter table %0s", TABLE);
    while ($fgets(line, handle)) begin
      if ($sscanf(line, "%s %s", name, text) < 1 || name.substr(0, 0) == "#") continue;
      if (name == "corner") begin
        if (corner != "") $fatal(1, "%0s gives the corner twice", TABLE);
        corner = text;
        continue;
      end
      found = -1;
      for (int index = 0; index < NUMBERS; index++) if (names[index] == name) found = index;
      if (found < 0) $fatal(1, "%0s: unknown parameter %0s", TABLE, name);
      if (seen[found]) $fatal(1, "%0s gives %0s twice", TABLE, name);
      if ($sscanf(text, "%f", value) != 1) $fatal(1, "%0s: %0s has no number", TABLE, name);
      values[found] = value;
      seen[found] = 1'b1;
    end
    $fclose(handle);
    if (corner == "") $fatal(1, "%0s names no corner", TABLE);
    for (int index = 0; index < NUMBERS; index++) if (!seen[index]) $fatal(1, "%0s lacks %0s", TABLE, names[index]);

    vdd_v = values[0];
    temp_c = values[1];
    vref_v = values[2];
    t_clk_wl_ps = values[3];
    t_wl_sae_ps = values[4];
    i_cell_ua = values[5];
    c_line_ff = values[6];
    t_sense_100mv_ps = values[7];
    t_sense_tau_ps = values[8];
    t_dout_rise_ps = values[9];
    t_dout_fall_ps = values[10];
    read_power_uw = values[11];
    standby_ua = values[12];
    trip_code0_mv = values[13];
    trip_code16_mv = values[14];
    trip_code31_mv = values[15];
    noise_uv = values[16];
    if (!(c_line_ff > 0.0 && i_cell_ua > 0.0 && t_sense_tau_ps > 0.0 && vref_v > 0.0))
      $fatal(1, "%0s: cell current, line capacitance, sense time constant and VREF must be positive", TABLE);
    if (!(trip_code0_mv > trip_code16_mv && trip_code16_mv > trip_code31_mv))
      $fatal(1, "%0s: the trip point must fall as the code rises", TABLE);
    table_read = 1'b1;
  end

  // VREF
  bit vref_reported = 1'b0;

  function automatic bit vref_in_range();
    return VREF >= VREF_NOMINAL_V * (1.0 - VREF_TOLERANCE) - 1.0e-9
        && VREF <= VREF_NOMINAL_V * (1.0 + VREF_TOLERANCE) + 1.0e-9;
  endfunction

  // TRIM AND SENSE EQUATIONS
  // trip_mv is the differential input (INP - INN) at which an amplifier's decision flips. A code
  // step moves it toward negative inputs, piecewise linear through the trip points measured at
  // codes 0, 16 and 31. The ladder's taps scale with VREF. During CAL the trial sits half a code
  // step low.
  real untrimmed_mv [AMPLIFIERS];

  initial begin
    wait (table_read);
    untrimmed_mv[0] = trip_code16_mv + OFFSET0_MV;
    untrimmed_mv[1] = trip_code16_mv + OFFSET1_MV;
    untrimmed_mv[2] = trip_code16_mv + OFFSET2_MV;
    untrimmed_mv[3] = trip_code16_mv + OFFSET3_MV;
  end

  function automatic real trim_mv(input real code);
    real nominal;
    if (code <= RESET_CODE) nominal = trip_code16_mv + (trip_code0_mv - trip_code16_mv) * (RESET_CODE - code) / RESET_CODE;
    else                    nominal = trip_code16_mv - (trip_code16_mv - trip_code31_mv) * (code - RESET_CODE) / (31 - RESET_CODE);
    return (nominal - trip_code16_mv) * VREF / vref_v;
  endfunction

  function automatic real trip_mv(input int amplifier, input int code, input bit calibrating);
    return untrimmed_mv[amplifier] + trim_mv(calibrating ? code - 0.5 : code);
  endfunction

  function automatic real split_mv();
    return i_cell_ua / c_line_ff * t_wl_sae_ps;
  endfunction

  function automatic real sense_ps(input real effective_mv);
    real magnitude;
    magnitude = effective_mv < 0.0 ? -effective_mv : effective_mv;
    if (magnitude < SMALLEST_SPLIT_MV) magnitude = SMALLEST_SPLIT_MV;
    return t_sense_100mv_ps + t_sense_tau_ps * $ln(SPLIT_REFERENCE_MV / magnitude);
  endfunction

  function automatic real access_ps(input real effective_mv, input bit rising);
    return t_clk_wl_ps + t_wl_sae_ps + sense_ps(effective_mv) + (rising ? t_dout_rise_ps : t_dout_fall_ps);
  endfunction

  int noise_state = NOISE_SEED;

  function automatic real noise_mv();
    if (!NOISY || noise_uv <= 0.0) return 0.0;
    return $dist_normal(noise_state, 0, $rtoi(noise_uv * 1.0e3)) * 1.0e-6;  // drawn in nV
  endfunction

  // CALIBRATOR
  logic [19:0] code;
  logic        cal;
  logic        ready;

  trim_calibrator calibrator (
    .clk      (CLK),
    .rst_n    (RST_N),
    .decision (DOUT),
    .code     (code),
    .cal      (cal),
    .ready    (ready)
  );

  assign READY = ready;

  function automatic int code_of(input int amplifier);
    return code[5 * amplifier +: 5];
  endfunction

  function automatic real residual_mv(input int amplifier);
    return trip_mv(amplifier, code_of(amplifier), 1'b0);
  endfunction

  // ARRAY
  logic [3:0] memory [WORDS];

  // POWER
  // Every cycle that is not asleep counts as a read, which bounds idle and write cycles.
  real power_uw;

  // CYCLE
  // Inputs, CAL and SLEEP are registered at the rising edge, as in the macro. With CAL high the
  // amplifiers fire with both inputs at VDD and DOUT holds their decisions for the calibrator.
  int  bias_edges = 0;
  bit  powered = 1'b1;

`ifdef USE_POWER_PINS
  always @(VDD or VSS) powered = VDD === 1'b1 && VSS === 1'b0;
`endif

  task automatic sense(input int amplifier, input real input_mv, input bit calibrating);
    real effective;
    logic decision;
    effective = input_mv - trip_mv(amplifier, code_of(amplifier), calibrating) + noise_mv();
    decision = effective > 0.0;
    if (!vref_in_range() && !vref_reported) begin
      $error("VREF at %.3f V lies outside 1.00 V +-2 %%, so decisions are unknown", VREF);
      vref_reported = 1'b1;
    end
    if (!vref_in_range() || !powered || $isunknown(code_of(amplifier))) decision = 1'bx;
    DOUT[amplifier] <= #(access_ps(effective, decision === 1'b1)) decision;
  endtask

  always @(posedge CLK) begin : cycle
    logic       sleeping, calibrating, reading, writing;
    logic [3:0] word;
    if (!table_read) $fatal(1, "a clock edge came before the parameter table was read");

    calibrating = cal;
    sleeping = SLEEP;
    bias_edges = (calibrating === 1'b1 || sleeping === 1'b0) ? bias_edges + 1 : 0;
    power_uw = bias_edges > 0 ? read_power_uw : standby_ua * vdd_v;
    reading = CE && !WE && !calibrating && !sleeping;
    writing = CE && WE && !calibrating && !sleeping;

    if (calibrating === 1'b1) begin
      for (int amplifier = 0; amplifier < AMPLIFIERS; amplifier++) sense(amplifier, 0.0, 1'b1);
    end else if ((reading !== 1'b0 || writing !== 1'b0) && bias_edges <= WAKE_CYCLES) begin
      $error("access in cycle %0d of the bias, after %0d whole cycles at the least", bias_edges, WAKE_CYCLES);
      DOUT <= 'x;
    end else if (writing === 1'b1) begin
      memory[A] = DIN;
    end else if (writing !== 1'b0) begin
      $error("write enable or address unknown at a clock edge");
      if (!$isunknown(A)) memory[A] = 'x;
    end else if (reading === 1'b1) begin
      word = $isunknown(A) ? 4'bx : memory[A];
      for (int amplifier = 0; amplifier < AMPLIFIERS; amplifier++) begin
        if (word[amplifier] === 1'bx) DOUT[amplifier] <= #(access_ps(split_mv(), 1'b1)) 1'bx;
        else sense(amplifier, word[amplifier] ? split_mv() : -split_mv(), 1'b0);
      end
    end else if (reading !== 1'b0) begin
      DOUT <= #(t_clk_wl_ps) 'x;
    end
  end

endmodule
