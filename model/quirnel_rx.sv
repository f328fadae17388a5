// Real-number model of the Quirnel receiver, its switched kernel and baseband amplifiers integrated on a fixed step.
`timescale 1fs / 1fs

module quirnel_rx #(
  parameter string PARAMS = "quirnel_rx.params"  // +quirnel_params=PATH overrides
) (
  input  real         rf,    // open-circuit source voltage behind 50 ohm and the 1 nF block, against vcm
  input  logic        en,
  input  logic [19:0] trim,  // phase k delay code on [4k+3:4k], Q gain code on [19:16]
  output real         bbi,   // bbi_p - bbi_n
  output real         bbq    // bbq_p - bbq_n
);

  localparam int PHASES = 4;
  localparam int CODES = 16;
  localparam int MID_CODE = 8;
  localparam int MAX_GRID = 8192;  // points of the conductance waveforms over one LO period
  localparam int MAX_STEPS = 2048;  // model steps over one LO period
  localparam int SUBSTEPS = 8;  // points that average a conductance over one step
  localparam real PI = 3.14159265358979;

  // MEASURED PARAMETERS
  real flo;  // Hz, LO frequency of the phase timing below
  integer steps;  // model steps per LO period
  integer step_fs;  // step length; steps * step_fs is the model's LO period
  real rs, cblock, rtie;  // rf port and the tie to vcm
  real rm, rn;  // kernel resistors
  real c_rf, c_z, c_y;  // capacitance of the rf, z and y nodes: switch junctions, gate overlap, wires
  real c1, c2;  // bank capacitors of one path
  real cvg_cm, cvg_diff;  // each virtual ground to ground, and between the two of a channel
  real amp_gain, amp_pole1, amp_pole2;  // two-pole open loop with its real load, Hz
  real gf_code[0:CODES-1], cf_code[0:CODES-1];  // feedback of the Q amplifier per gain code
  real trim_step[0:PHASES-1];  // delay of one code, s
  integer grid;
  real g_c1_wave[0:PHASES-1][0:MAX_GRID-1];  // conductance of each switch over one LO period
  real g_mix_wave[0:PHASES-1][0:MAX_GRID-1];
  real g_c2_wave[0:PHASES-1][0:MAX_GRID-1];

  // CONDUCTANCE OF EACH STEP AT THE PRESENT CODES
  // One array a switch, so that the step reads scalars.
  real g1_0[0:MAX_STEPS-1], g1_1[0:MAX_STEPS-1], g1_2[0:MAX_STEPS-1], g1_3[0:MAX_STEPS-1];
  real gm_0[0:MAX_STEPS-1], gm_1[0:MAX_STEPS-1], gm_2[0:MAX_STEPS-1], gm_3[0:MAX_STEPS-1];
  real gn_0[0:MAX_STEPS-1], gn_1[0:MAX_STEPS-1], gn_2[0:MAX_STEPS-1], gn_3[0:MAX_STEPS-1];
  real gf_i, cf_i, gf_q, cf_q;

  // STATES
  real v_block;  // across the 1 nF block, port side less pin side
  real c1_0, c1_1, c1_2, c1_3;  // C1 of each path
  real c2_0, c2_1, c2_2, c2_3;  // C2 of each path, top plate less the virtual ground under it
  real vd_i, vc_i, a1_i, od_i;  // differential and common-mode virtual ground, amplifier poles
  real vd_q, vc_q, a1_q, od_q;

  // NODES OF THE LAST STEP, for probing
  real v_pin, v_z, v_y;

  logic ready = 1'b0;
  integer position;  // step within the LO period

  // PARAMETER FILE
  // One item a line: a name and its numbers. Every item must be present once, the switch
  // waveform lines must count up from 0, and a line with a missing or extra word stops the run.

  string path;
  integer fd;
  string line, name, extra;
  integer count, index, seen_header, seen_end;
  byte first;
  real value[0:12];

  // items that take one number, each exactly once
  localparam int SCALARS = 19;
  string scalar_names[0:SCALARS-1] = '{"flo", "steps", "step_fs", "rs", "cblock", "rtie", "rm", "rn",
                                       "c_rf", "c_z", "c_y", "c1", "c2", "cvg_cm", "cvg_diff",
                                       "amp_gain", "amp_pole1", "amp_pole2", "grid"};
  logic scalar_seen[0:SCALARS-1];
  logic trim_seen[0:PHASES-1];
  logic code_seen[0:CODES-1];

  function automatic void fail(string message);
    $display("quirnel_rx: %s: %s", path, message);
    $fatal(1);
  endfunction

  task automatic numbers(input integer wanted);
    integer got, k;
    case (wanted)
      1: got = $sscanf(line, "%s %f %s", name, value[0], extra);
      2: got = $sscanf(line, "%s %f %f %s", name, value[0], value[1], extra);
      3: got = $sscanf(line, "%s %f %f %f %s", name, value[0], value[1], value[2], extra);
      13: got = $sscanf(line, "%s %f %f %f %f %f %f %f %f %f %f %f %f %f %s", name,
                        value[0], value[1], value[2], value[3], value[4], value[5], value[6],
                        value[7], value[8], value[9], value[10], value[11], value[12], extra);
      default: fail("internal: unexpected item width");
    endcase
    if (got != wanted + 1) fail($sformatf("'%s' takes %0d numbers, and each must be readable", name, wanted));
    for (k = 0; k < wanted; k++)
      if (value[k] != value[k] || value[k] > 1e300 || value[k] < -1e300)
        fail($sformatf("number that is not finite in '%s'", name));
  endtask

  task automatic positive(input real number);
    if (!(number > 0)) fail($sformatf("'%s' must be positive", name));
  endtask

  task automatic read_params();
    integer k, code;
    if (!$value$plusargs("quirnel_params=%s", path)) path = PARAMS;
    fd = $fopen(path, "r");
    if (fd == 0) fail("cannot open");
    seen_header = 0;
    seen_end = 0;
    for (k = 0; k < SCALARS; k++) scalar_seen[k] = 1'b0;
    for (k = 0; k < PHASES; k++) trim_seen[k] = 1'b0;
    for (code = 0; code < CODES; code++) code_seen[code] = 1'b0;
    index = 0;
    grid = 0;
    while (!$feof(fd) && !seen_end) begin
      line = "";
      count = $fgets(line, fd);
      if (count == 0) break;
      name = "";
      if ($sscanf(line, "%s", name) != 1) continue;
      first = name[0];
      if (first == 8'd35) continue;  // '#' comment
      if (!seen_header && name != "quirnel_rx_params") fail("first item must be 'quirnel_rx_params 1'");
      for (k = 0; k < SCALARS; k++)
        if (name == scalar_names[k]) begin
          if (scalar_seen[k]) fail($sformatf("'%s' appears twice", name));
          scalar_seen[k] = 1'b1;
        end
      if (name == "quirnel_rx_params") begin
        numbers(1);
        if (value[0] != 1) fail("format version must be 1");
        seen_header = 1;
      end
      else if (name == "flo") begin numbers(1); positive(value[0]); flo = value[0]; end
      else if (name == "steps") begin
        numbers(1);
        if (value[0] != $rtoi(value[0]) || value[0] < 16 || value[0] > MAX_STEPS)
          fail($sformatf("steps must be a whole number from 16 to %0d", MAX_STEPS));
        steps = $rtoi(value[0]);
      end
      else if (name == "step_fs") begin
        numbers(1);
        if (value[0] != $rtoi(value[0]) || value[0] < 100) fail("step_fs must be a whole number of fs, 100 or more");
        step_fs = $rtoi(value[0]);
      end
      else if (name == "rs") begin numbers(1); positive(value[0]); rs = value[0]; end
      else if (name == "cblock") begin numbers(1); positive(value[0]); cblock = value[0]; end
      else if (name == "rtie") begin numbers(1); positive(value[0]); rtie = value[0]; end
      else if (name == "rm") begin numbers(1); positive(value[0]); rm = value[0]; end
      else if (name == "rn") begin numbers(1); positive(value[0]); rn = value[0]; end
      else if (name == "c_rf") begin numbers(1); positive(value[0]); c_rf = value[0]; end
      else if (name == "c_z") begin numbers(1); positive(value[0]); c_z = value[0]; end
      else if (name == "c_y") begin numbers(1); positive(value[0]); c_y = value[0]; end
      else if (name == "c1") begin numbers(1); positive(value[0]); c1 = value[0]; end
      else if (name == "c2") begin numbers(1); positive(value[0]); c2 = value[0]; end
      else if (name == "cvg_cm") begin numbers(1); positive(value[0]); cvg_cm = value[0]; end
      else if (name == "cvg_diff") begin numbers(1); positive(value[0]); cvg_diff = value[0]; end
      else if (name == "amp_gain") begin numbers(1); positive(value[0]); amp_gain = value[0]; end
      else if (name == "amp_pole1") begin numbers(1); positive(value[0]); amp_pole1 = value[0]; end
      else if (name == "amp_pole2") begin numbers(1); positive(value[0]); amp_pole2 = value[0]; end
      else if (name == "trim_step") begin
        numbers(2);
        k = $rtoi(value[0]);
        if (value[0] != k || k < 0 || k >= PHASES) fail("trim_step needs a phase 0 to 3");
        if (trim_seen[k]) fail($sformatf("trim_step %0d appears twice", k));
        trim_seen[k] = 1'b1;
        trim_step[k] = value[1];
      end
      else if (name == "gain_code") begin
        numbers(3);
        code = $rtoi(value[0]);
        if (value[0] != code || code < 0 || code >= CODES) fail("gain_code needs a code 0 to 15");
        if (code_seen[code]) fail($sformatf("gain_code %0d appears twice", code));
        code_seen[code] = 1'b1;
        if (!(value[1] > 0) || value[2] < 0) fail($sformatf("gain_code %0d needs G > 0 and C >= 0", code));
        gf_code[code] = value[1];
        cf_code[code] = value[2];
      end
      else if (name == "grid") begin
        numbers(1);
        if (value[0] != $rtoi(value[0]) || value[0] < 64 || value[0] > MAX_GRID)
          fail($sformatf("grid must be a whole number from 64 to %0d", MAX_GRID));
        grid = $rtoi(value[0]);
      end
      else if (name == "switch") begin
        numbers(13);
        if (grid == 0) fail("'switch' lines before 'grid'");
        if (value[0] != index) fail($sformatf("switch line %0d out of order", index));
        if (index >= grid) fail("more switch lines than grid");
        for (k = 0; k < PHASES; k++) begin
          if (value[1 + k] < 0 || value[5 + k] < 0 || value[9 + k] < 0) fail("negative conductance");
          g_c1_wave[k][index] = value[1 + k];
          g_mix_wave[k][index] = value[5 + k];
          g_c2_wave[k][index] = value[9 + k];
        end
        index++;
      end
      else if (name == "conductance") begin
        // swbank's conductance against gate voltage; the model takes only the waveforms above,
        // and the Python side keeps these lines to rebuild them from other gate records
        numbers(13);
      end
      else if (name == "end") seen_end = 1;
      else fail($sformatf("unknown item '%s'", name));
    end
    $fclose(fd);
    if (!seen_end) fail("no 'end' line");
    for (k = 0; k < SCALARS; k++)
      if (!scalar_seen[k]) fail($sformatf("'%s' is missing", scalar_names[k]));
    for (k = 0; k < PHASES; k++)
      if (!trim_seen[k]) fail($sformatf("trim_step %0d is missing", k));
    for (code = 0; code < CODES; code++)
      if (!code_seen[code]) fail($sformatf("gain_code %0d is missing", code));
    if (index != grid) fail($sformatf("%0d switch lines for a grid of %0d", index, grid));
  endtask

  // TIMING AT THE PRESENT CODES
  // Phase k's waveforms are delayed by (code - 8) steps of that phase and averaged over each model
  // step, so a shift of a fraction of a step still moves the pulse's weight between steps.

  function automatic real periodic(input integer k, input integer kind, input real position_grid);
    real x, share;
    integer j0, j1;
    x = position_grid - grid * $floor(position_grid / grid);
    j0 = $rtoi($floor(x));
    share = x - j0;
    if (j0 >= grid) j0 = 0;
    j1 = (j0 + 1) % grid;
    case (kind)
      0: return (1 - share) * g_c1_wave[k][j0] + share * g_c1_wave[k][j1];
      1: return (1 - share) * g_mix_wave[k][j0] + share * g_mix_wave[k][j1];
      default: return (1 - share) * g_c2_wave[k][j0] + share * g_c2_wave[k][j1];
    endcase
  endfunction

  task automatic apply_codes();
    integer k, n, s, code, gain_code;
    real period, delay, x, sum_c1, sum_mix, sum_c2;
    period = steps * step_fs * 1e-15;
    for (k = 0; k < PHASES; k++) begin
      code = trim[4*k +: 4];
      delay = (code - MID_CODE) * trim_step[k];
      for (n = 0; n < steps; n++) begin
        sum_c1 = 0;
        sum_mix = 0;
        sum_c2 = 0;
        for (s = 0; s < SUBSTEPS; s++) begin
          x = ((n + (s + 0.5) / SUBSTEPS) / steps - delay / period) * grid;
          sum_c1 += periodic(k, 0, x);
          sum_mix += periodic(k, 1, x);
          sum_c2 += periodic(k, 2, x);
        end
        case (k)
          0: begin g1_0[n] = sum_c1 / SUBSTEPS; gm_0[n] = sum_mix / SUBSTEPS; gn_0[n] = sum_c2 / SUBSTEPS; end
          1: begin g1_1[n] = sum_c1 / SUBSTEPS; gm_1[n] = sum_mix / SUBSTEPS; gn_1[n] = sum_c2 / SUBSTEPS; end
          2: begin g1_2[n] = sum_c1 / SUBSTEPS; gm_2[n] = sum_mix / SUBSTEPS; gn_2[n] = sum_c2 / SUBSTEPS; end
          default: begin g1_3[n] = sum_c1 / SUBSTEPS; gm_3[n] = sum_mix / SUBSTEPS; gn_3[n] = sum_c2 / SUBSTEPS; end
        endcase
      end
    end
    gain_code = trim[19:16];
    gf_i = gf_code[MID_CODE];
    cf_i = cf_code[MID_CODE];
    gf_q = gf_code[gain_code];
    cf_q = cf_code[gain_code];
  endtask

  task automatic clear_states();
    integer k;
    v_block = 0;
    c1_0 = 0; c1_1 = 0; c1_2 = 0; c1_3 = 0;
    c2_0 = 0; c2_1 = 0; c2_2 = 0; c2_3 = 0;
    vd_i = 0; vc_i = 0; a1_i = 0; od_i = 0;
    vd_q = 0; vc_q = 0; a1_q = 0; od_q = 0;
    v_pin = 0; v_z = 0; v_y = 0;
    position = 0;
  endtask

  // ONE STEP
  // Forward Euler on the bank and amplifier states. rf, z and y are solved at every step with their
  // small capacitances by backward Euler, each a conductance C/dt to its last voltage, because their
  // time constants are a few ps and would need a far shorter step otherwise. Path k's mixer switch feeds one virtual ground and its
  // C2 sits on the opposite input: paths 0 and 2 on vgi_p and vgi_n, 1 and 3 on vgq_p and vgq_n.

  real dt, w1, w2, g_rs, g_rtie, g_rm, g_rn, k_rf, k_z, k_y;  // set once the parameters are read

  task automatic step(input real source);
    real vgi_p, vgi_n, vgq_p, vgq_n, top_0, top_1, top_2, top_3;
    real gc0, gc1, gc2, gc3, gm0, gm1, gm2, gm3, gn0, gn1, gn2, gn3;
    real sum_gz, sum_gy, share_z, share_y, base_z, base_y, load, drive, i_source;
    real im_0, im_1, im_2, im_3, in_0, in_1, in_2, in_3, i_p, i_n, d_od;

    gc0 = g1_0[position]; gc1 = g1_1[position]; gc2 = g1_2[position]; gc3 = g1_3[position];
    gm0 = gm_0[position]; gm1 = gm_1[position]; gm2 = gm_2[position]; gm3 = gm_3[position];
    gn0 = gn_0[position]; gn1 = gn_1[position]; gn2 = gn_2[position]; gn3 = gn_3[position];

    // virtual grounds and C2 top plates
    vgi_p = vc_i + vd_i / 2;
    vgi_n = vc_i - vd_i / 2;
    vgq_p = vc_q + vd_q / 2;
    vgq_n = vc_q - vd_q / 2;
    top_0 = c2_0 + vgi_n;
    top_1 = c2_1 + vgq_n;
    top_2 = c2_2 + vgi_p;
    top_3 = c2_3 + vgq_p;

    // z and y as functions of the pin voltage
    sum_gz = g_rm + gm0 + gm1 + gm2 + gm3 + k_z;
    sum_gy = g_rn + gn0 + gn1 + gn2 + gn3 + k_y;
    share_z = g_rm / sum_gz;
    share_y = g_rn / sum_gy;
    base_z = (gm0 * vgi_p + gm1 * vgq_p + gm2 * vgi_n + gm3 * vgq_n + k_z * v_z) / sum_gz;
    base_y = (gn0 * top_0 + gn1 * top_1 + gn2 * top_2 + gn3 * top_3 + k_y * v_y) / sum_gy;

    // pin voltage from the node equation of rf
    load = g_rs + g_rtie + (1 - share_z) * g_rm + (1 - share_y) * g_rn + gc0 + gc1 + gc2 + gc3 + k_rf;
    drive = (source - v_block) * g_rs + base_z * g_rm + base_y * g_rn + k_rf * v_pin
            + gc0 * c1_0 + gc1 * c1_1 + gc2 * c1_2 + gc3 * c1_3;
    v_pin = drive / load;
    v_z = share_z * v_pin + base_z;
    v_y = share_y * v_pin + base_y;

    // branch currents and bank states
    i_source = (source - v_block - v_pin) * g_rs;
    v_block += dt * i_source / cblock;
    c1_0 += dt * gc0 * (v_pin - c1_0) / c1;
    c1_1 += dt * gc1 * (v_pin - c1_1) / c1;
    c1_2 += dt * gc2 * (v_pin - c1_2) / c1;
    c1_3 += dt * gc3 * (v_pin - c1_3) / c1;
    im_0 = gm0 * (v_z - vgi_p);
    im_1 = gm1 * (v_z - vgq_p);
    im_2 = gm2 * (v_z - vgi_n);
    im_3 = gm3 * (v_z - vgq_n);
    in_0 = gn0 * (v_y - top_0);
    in_1 = gn1 * (v_y - top_1);
    in_2 = gn2 * (v_y - top_2);
    in_3 = gn3 * (v_y - top_3);
    c2_0 += dt * in_0 / c2;
    c2_1 += dt * in_1 / c2;
    c2_2 += dt * in_2 / c2;
    c2_3 += dt * in_3 / c2;

    // I channel: kernel currents into vgi_p and vgi_n, Rf || Cf to the opposite output
    i_p = im_0 + in_2;
    i_n = im_2 + in_0;
    d_od = w2 * (a1_i - od_i);
    vd_i += dt * ((i_p - i_n) - gf_i * (od_i + vd_i) - cf_i * d_od) / (cvg_cm + 2 * cvg_diff + cf_i);
    vc_i += dt * ((i_p + i_n) / 2 - gf_i * vc_i) / (cvg_cm + cf_i);
    a1_i += dt * w1 * (amp_gain * vd_i - a1_i);
    od_i += dt * d_od;

    // Q channel
    i_p = im_1 + in_3;
    i_n = im_3 + in_1;
    d_od = w2 * (a1_q - od_q);
    vd_q += dt * ((i_p - i_n) - gf_q * (od_q + vd_q) - cf_q * d_od) / (cvg_cm + 2 * cvg_diff + cf_q);
    vc_q += dt * ((i_p + i_n) / 2 - gf_q * vc_q) / (cvg_cm + cf_q);
    a1_q += dt * w1 * (amp_gain * vd_q - a1_q);
    od_q += dt * d_od;

    position = position + 1;
    if (position == steps) position = 0;
  endtask

  // RUN
  // With en low the bias and the LO drivers are off: every state is cleared and the outputs sit at
  // zero. The LO starts at position 0 of the recorded period when en rises.

  initial begin
    bbi = 0;
    bbq = 0;
    read_params();
    dt = step_fs * 1e-15;
    w1 = 2 * PI * amp_pole1;
    w2 = 2 * PI * amp_pole2;
    g_rs = 1 / rs;
    g_rtie = 1 / rtie;
    g_rm = 1 / rm;
    g_rn = 1 / rn;
    k_rf = c_rf / dt;
    k_z = c_z / dt;
    k_y = c_y / dt;
    clear_states();
    apply_codes();
    ready = 1'b1;
  end

  always @(trim) if (ready) apply_codes();

  always begin
    wait (ready);
    #(step_fs);
    if (en === 1'b1) begin
      step(rf);
      bbi = od_i;
      bbq = od_q;
    end else begin
      clear_states();
      bbi = 0;
      bbq = 0;
    end
  end

endmodule
