`timescale 1fs / 1fs

// One record of the model: triggers at a fixed rate, written in the transistor benches' columns
module model_tb;

  logic trig = 1'b0;
  logic off_en, range_sel;
  logic [4:0] code;
  real i_switch, i_antenna, v_far;

  botspark_model dut (
    .TRIG(trig), .OFF_EN(off_en), .RANGE(range_sel), .TD(code),
    .i_switch(i_switch), .i_antenna(i_antenna), .v_far(v_far)
  );

  initial begin : record
    string out;
    int fd, triggers, value;
    real ftrig_ghz, period_ps, first_ps, stop_ps, sample_ps, t;

    if (!$value$plusargs("out=%s", out)) $fatal(1, "no +out= file");
    if (!$value$plusargs("range=%d", value)) $fatal(1, "no +range=");
    range_sel = value[0];
    if (!$value$plusargs("code=%d", value)) $fatal(1, "no +code=");
    code = value[4:0];
    if (!$value$plusargs("offen=%d", value)) $fatal(1, "no +offen=");
    off_en = value[0];
    if (!$value$plusargs("ftrig_ghz=%f", ftrig_ghz)) $fatal(1, "no +ftrig_ghz=");
    if (!$value$plusargs("triggers=%d", triggers)) $fatal(1, "no +triggers=");
    if (!$value$plusargs("first_ps=%f", first_ps)) $fatal(1, "no +first_ps=");
    if (!$value$plusargs("stop_ps=%f", stop_ps)) $fatal(1, "no +stop_ps=");
    if (!$value$plusargs("sample_ps=%f", sample_ps)) $fatal(1, "no +sample_ps=");
    period_ps = 1000.0 / ftrig_ghz;

    fork
      // trigger at the 50% points of the transistor benches' source
      begin
        #(first_ps * 1000.0);
        repeat (triggers) begin
          trig = 1'b1;
          #(0.5 * period_ps * 1000.0);
          trig = 1'b0;
          #(0.5 * period_ps * 1000.0);
        end
      end

      begin
        fd = $fopen(out, "w");
        if (fd == 0) $fatal(1, "cannot write %s", out);
        $fdisplay(fd, "time v(trig) i(vms) i(vma) v(vff)");
        #1;
        t = 0.0;
        while (t <= stop_ps) begin
          $fdisplay(fd, "%.6e %d %.9e %.9e %.9e", t * 1.0e-12, trig, i_switch, i_antenna, v_far);
          #(sample_ps * 1000.0);
          t += sample_ps;
        end
        $fclose(fd);
      end
    join
    $finish;
  end

endmodule
