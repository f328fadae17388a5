// Batch testbench of the receiver model: one tone transient for each trim code set of a job file.
`timescale 1fs / 1fs

module quirnel_rx_batch;

  real rf, bbi, bbq;
  logic en = 1'b0;
  logic [19:0] trim = 20'h88888;

  quirnel_rx dut (.rf(rf), .en(en), .trim(trim), .bbi(bbi), .bbq(bbq));

  localparam real PI = 3.14159265358979;

  string jobs_path, out_path, line;
  integer jobs, out, got, job, n, length_steps, every;
  real offset, amplitude, frequency, dt, length_ns, time_now;
  logic [19:0] code;

  // JOBS
  // One line a code set: the 20-bit trim word in hex, the tone's offset from fLO in Hz and its
  // open-circuit amplitude in volts. The tone sits at the model's own LO plus the offset.
  initial begin
    rf = 0;
    if (!$value$plusargs("jobs=%s", jobs_path)) begin
      $display("quirnel_rx_batch: no +jobs=PATH");
      $fatal(1);
    end
    if (!$value$plusargs("out=%s", out_path)) begin
      $display("quirnel_rx_batch: no +out=PATH");
      $fatal(1);
    end
    if (!$value$plusargs("length_ns=%f", length_ns)) length_ns = 200;
    if (!$value$plusargs("every=%d", every)) every = 2;
    jobs = $fopen(jobs_path, "r");
    if (jobs == 0) begin
      $display("quirnel_rx_batch: cannot open %s", jobs_path);
      $fatal(1);
    end
    out = $fopen(out_path, "w");
    wait (dut.ready);
    dt = dut.step_fs * 1e-15;
    length_steps = every * $rtoi($ceil(length_ns * 1e-9 / (dt * every) - 1e-6));
    $fwrite(out, "flo %.12e\n", 1 / (dut.steps * dt));

    // The testbench acts half a step after the model, so each value it sets is the one that
    // the model's next step takes.
    #(dut.step_fs / 2);
    job = 0;
    while (!$feof(jobs)) begin
      line = "";
      got = $fgets(line, jobs);
      if (got == 0) break;
      if (line.len() < 2) continue;
      got = $sscanf(line, "%h %f %f", code, offset, amplitude);
      if (got != 3) begin
        $display("quirnel_rx_batch: unreadable job line '%s'", line);
        $fatal(1);
      end
      frequency = 1 / (dut.steps * dt) + offset;

      en = 1'b0;
      trim = code;
      #(dut.step_fs);
      #(dut.step_fs);
      $fwrite(out, "job %0d %05h %.9e %.9e\n", job, code, offset, amplitude);
      en = 1'b1;
      for (n = 0; n < length_steps; n++) begin
        rf = amplitude * $sin(2 * PI * frequency * n * dt);
        #(dut.step_fs);
        if ((n + 1) % every == 0)
          $fwrite(out, "%.6e %.9e %.9e %.9e\n", (n + 1) * dt, bbi, bbq, dut.v_pin);
      end
      en = 1'b0;
      job++;
    end
    $fwrite(out, "done %0d\n", job);
    $fclose(out);
    $fclose(jobs);
    $finish;
  end

endmodule
