// Prints the conductance that the model takes at each step, for tests/test_model.py.
`timescale 1fs / 1fs

module model_probe;

  real rf = 0, bbi, bbq;
  logic en = 1'b0;
  logic [19:0] trim;
  integer n, k;
  real total;

  quirnel_rx dut (.rf(rf), .en(en), .trim(trim), .bbi(bbi), .bbq(bbq));

  initial begin
    if (!$value$plusargs("trim=%h", trim)) trim = 20'h88888;
    wait (dut.ready);
    #1;
    $display("steps %0d step_fs %0d", dut.steps, dut.step_fs);
    for (n = 0; n < dut.steps; n++)
      $display("g %0d %.9e %.9e %.9e %.9e %.9e %.9e", n, dut.gm_0[n], dut.gm_1[n], dut.gm_2[n],
               dut.gm_3[n], dut.g1_0[n], dut.gn_0[n]);
    $display("feedback %.9e %.9e %.9e %.9e", dut.gf_i, dut.cf_i, dut.gf_q, dut.cf_q);
    $finish;
  end

endmodule
