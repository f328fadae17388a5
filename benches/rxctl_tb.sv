// Self-checking testbench of rxctl driving the receiver model.
`timescale 1ns / 1fs

module rxctl_tb;

  localparam logic [19:0] MID_CODE = {5{4'd8}};
  localparam logic [19:0] CODE_A = 20'h3C5A7;
  localparam logic [19:0] CODE_B = ~CODE_A;
  localparam real PERIOD = 20.0;  // ns, 50 MHz register clock
  localparam real PI = 3.14159265358979;
  localparam real AMPLITUDE = 0.01;  // V, open-circuit tone at fLO + 10 MHz
  localparam real OFFSET = 10e6;
  localparam real MIN_SWING = 0.005;  // V, least differential peak with en high
  localparam real TIME_LIMIT = 20000.0;  // ns

  logic clk = 1'b0;
  logic running = 1'b0;
  logic rst_n = 1'b1;
  logic load = 1'b0;
  logic en_req = 1'b0;
  logic [19:0] trim_in = '0;
  logic [19:0] trim;
  logic en, loaded;
  real rf = 0;
  real bbi, bbq;

  integer failures = 0;
  integer reset_unknown = 0;

  rxctl control (
    .clk(clk), .rst_n(rst_n), .trim_in(trim_in), .load(load), .en_req(en_req),
    .trim(trim), .en(en), .loaded(loaded)
  );

  quirnel_rx receiver (.rf(rf), .en(en), .trim(trim), .bbi(bbi), .bbq(bbq));

  always #(PERIOD / 2) if (running) clk = ~clk;

  // TONE
  // rf changes half a model step away from the model's own steps, so each step sees one value.
  initial begin
    wait (receiver.ready);
    #(receiver.step_fs * 0.5e-6);
    forever begin
      rf = AMPLITUDE * $sin(2 * PI * (receiver.flo + OFFSET) * $realtime * 1e-9);
      #(receiver.step_fs * 1e-6);
    end
  end

  initial begin
    #(TIME_LIMIT);
    $display("rxctl_tb: time limit of %0.0f ns reached", TIME_LIMIT);
    $fatal(1);
  end

  // CHECKS
  task automatic check(input logic ok, input string what);
    if (ok !== 1'b1) begin
      failures++;
      $display("FAIL at %0.1f ns: %s (trim %h, en %b, loaded %b)", $realtime, what,
               receiver.trim, receiver.en, loaded);
    end
  endtask

  // Inputs change on the falling edge, and checks follow 1 ns after a rising edge.
  task automatic edges(input integer count);
    repeat (count) @(posedge clk);
    #1;
  endtask

  task automatic inputs_at_fall();
    @(negedge clk);
  endtask

  task automatic count_unknown(input string when);
    integer k, previous;
    previous = reset_unknown;
    for (k = 0; k < 20; k++) if ($isunknown(receiver.trim[k])) reset_unknown++;
    if ($isunknown(receiver.en)) reset_unknown++;
    if ($isunknown(loaded)) reset_unknown++;
    if (bbi != bbi || bbq != bbq) reset_unknown++;
    if (reset_unknown != previous)
      $display("UNKNOWN at %0.1f ns %s: trim %b, en %b, loaded %b", $realtime, when,
               receiver.trim, receiver.en, loaded);
  endtask

  task automatic expect_state(input logic [19:0] code, input logic enable, input logic is_loaded,
                              input string when);
    check(receiver.trim === code, $sformatf("%s: trim at the model is %h, not %h", when, receiver.trim, code));
    check(receiver.en === enable, $sformatf("%s: en at the model is %b, not %b", when, receiver.en, enable));
    check(loaded === is_loaded, $sformatf("%s: loaded is %b, not %b", when, loaded, is_loaded));
  endtask

  // Largest output over a window, sampled every 0.1 ns.
  task automatic peaks(input real duration, output real peak_i, output real peak_q);
    real t_end;
    peak_i = 0;
    peak_q = 0;
    t_end = $realtime + duration;
    while ($realtime < t_end) begin
      #0.1;
      if (bbi != bbi || bbi > peak_i || -bbi > peak_i) peak_i = bbi < 0 ? -bbi : bbi;
      if (bbq != bbq || bbq > peak_q || -bbq > peak_q) peak_q = bbq < 0 ? -bbq : bbq;
    end
  endtask

  task automatic expect_output(input logic running_rx, input string when);
    real peak_i, peak_q;
    if (running_rx) begin
      #100;
      peaks(100, peak_i, peak_q);
      $display("%s: outputs peak at %.4f and %.4f V", when, peak_i, peak_q);
      check(peak_i >= MIN_SWING && peak_q >= MIN_SWING,
            $sformatf("%s: outputs peak at %g and %g V, under %g V with en high", when, peak_i, peak_q, MIN_SWING));
    end else begin
      peaks(40, peak_i, peak_q);
      check(peak_i == 0 && peak_q == 0,
            $sformatf("%s: outputs peak at %g and %g V with en low", when, peak_i, peak_q));
    end
  endtask

  // SEQUENCE
  initial begin
    wait (receiver.ready);

    // Power-up: the registers start unknown, which the reset must clear.
    #5;
    check($isunknown({receiver.trim, receiver.en, loaded}),
          "power-up: registers known before the first reset, so the reset test would see nothing");

    // RESET, then load during reset
    rst_n = 1'b0;
    #1;
    count_unknown("in reset before any clock");
    expect_state(MID_CODE, 1'b0, 1'b0, "reset before any clock");

    running = 1'b1;
    inputs_at_fall();
    trim_in = CODE_A;
    load = 1'b1;
    en_req = 1'b1;
    edges(3);
    count_unknown("in reset with load high");
    expect_state(MID_CODE, 1'b0, 1'b0, "load during reset");
    inputs_at_fall();
    load = 1'b0;
    en_req = 1'b0;
    #2;
    rst_n = 1'b1;
    edges(2);
    count_unknown("after release");
    expect_state(MID_CODE, 1'b0, 1'b0, "release after a load during reset");
    expect_output(1'b0, "release after a load during reset");

    // RIGHT ORDER: load, then enable
    inputs_at_fall();
    trim_in = CODE_A;
    load = 1'b1;
    edges(1);
    expect_state(CODE_A, 1'b0, 1'b1, "load");
    inputs_at_fall();
    load = 1'b0;
    trim_in = CODE_B;
    edges(2);
    expect_state(CODE_A, 1'b0, 1'b1, "trim_in changed with load low");
    expect_output(1'b0, "loaded, en_req low");
    inputs_at_fall();
    en_req = 1'b1;
    edges(1);
    expect_state(CODE_A, 1'b1, 1'b1, "enable after load");
    expect_output(1'b1, "enable after load");

    // A second load overwrites every bit while the receiver runs.
    inputs_at_fall();
    trim_in = CODE_B;
    load = 1'b1;
    edges(1);
    expect_state(CODE_B, 1'b1, 1'b1, "second load");
    inputs_at_fall();
    load = 1'b0;
    en_req = 1'b0;
    edges(1);
    expect_state(CODE_B, 1'b0, 1'b1, "en_req low");
    expect_output(1'b0, "en_req low");
    inputs_at_fall();
    en_req = 1'b1;
    edges(1);
    expect_state(CODE_B, 1'b1, 1'b1, "enable again without a new load");

    // RESET AFTER A LOAD, halfway between edges
    #5;
    rst_n = 1'b0;
    #1;
    count_unknown("in a reset after a load");
    expect_state(MID_CODE, 1'b0, 1'b0, "reset after a load, before the next edge");
    check(bbi == 0 && bbq == 0, "reset after a load: outputs not at zero within 1 ns");
    edges(2);
    expect_state(MID_CODE, 1'b0, 1'b0, "reset after a load, clocked");
    inputs_at_fall();
    rst_n = 1'b1;
    edges(1);
    count_unknown("after release from a reset after a load");

    // ENABLE BEFORE LOAD: en_req has stayed high through the reset
    edges(4);
    expect_state(MID_CODE, 1'b0, 1'b0, "enable before load");
    expect_output(1'b0, "enable before load");
    inputs_at_fall();
    trim_in = CODE_A;
    load = 1'b1;
    edges(1);
    expect_state(CODE_A, 1'b0, 1'b1, "load with en_req already high");
    inputs_at_fall();
    load = 1'b0;
    edges(1);
    expect_state(CODE_A, 1'b1, 1'b1, "first edge after the load");
    expect_output(1'b1, "enable before load, then load");

    running = 1'b0;
    $display("failures = %0d", failures);
    $display("reset_unknown = %0d", reset_unknown);
    $display("rxctl_tb complete");
    $finish(0);
  end

endmodule
