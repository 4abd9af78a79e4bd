// Channel model as the runner drives it: 800 kHz clock from t = 0, en at run.en_s, and the clock
// held low for 20 us from run.stop_s
module model_top;
    import model_pkg::*;

    localparam longint HalfPeriodFs = 64'd625_000_000;
    localparam longint StopFs = 64'd20_000_000_000;

    logic clk = 1'b0;
    logic en = 1'b0;
    logic clk_ok, cmp_p, cmp_n, tri_clk, pwm_p, pwm_n, run, hold, out_p, out_n;
    real tri_v, vop_v, von_v, iload_a;

    channel u_channel (.*);

    initial begin : clock
        string params_file;
        Params p = new;
        longint stop_fs;
        if (!$value$plusargs("params=%s", params_file)) $fatal(1, "model_top: no +params=FILE");
        p.read(params_file);
        stop_fs = longint'(p.stop_s * 1e15);
        fork
            begin
                #(longint'(p.en_s * 1e15));
                en = 1'b1;
            end
            for (longint moment = 0; ; moment += HalfPeriodFs) begin
                if (moment > $time) #(moment - $time);
                clk = (moment / HalfPeriodFs) % 2 == 0 && !(moment >= stop_fs && moment < stop_fs + StopFs);
            end
        join
    end
endmodule
