// ------------------------------------------------------------------------
// jormash_model_tb.sv: runs the model for a count of cycles
// ------------------------------------------------------------------------
// A missing, misnamed, extra or non-finite parameter stops the run with $fatal.
`timescale 1ns / 1ps
module jormash_model_tb;
    import jormash_rng::*;

    localparam int COUNT = 16;
    function automatic string name_of(input int k);
        case (k)
            0: return "a1u";      1: return "a1y";      2: return "eps1";     3: return "off1";
            4: return "alpha";    5: return "beta";     6: return "gamma";    7: return "eps2";
            8: return "off2";     9: return "vref";    10: return "n1_rms";  11: return "n2_rms";
           12: return "t_cmp1_ns"; 13: return "t_cmp2_ns"; 14: return "t_budget_ns";
           default: return "kf1_v2";
        endcase
    endfunction

    real value [COUNT];
    logic clk = 1'b0, rst_n = 1'b1;
    real u;
    logic y1, y2;
    real v1, v2;
    int late1, late2;
    longint unsigned seed = 1, noise_seed = 1, stimulus_state, n, cycles;
    longint bin = 0;
    real amplitude = 0.0, v1_start = 0.0, v2_start = 0.0;
    int u_fd;
    string params_path, out_path, u_path, stimulus = "dc";
    typedef enum int {WHITE, TONE, DC, FILE} kind_t;
    kind_t kind;

    jormash_model dut (
        .clk, .rst_n, .u,
        .a1u(value[0]), .a1y(value[1]), .eps1(value[2]), .off1(value[3]),
        .alpha(value[4]), .beta(value[5]), .gamma(value[6]), .eps2(value[7]), .off2(value[8]),
        .vref(value[9]), .n1_rms(value[10]), .n2_rms(value[11]),
        .t_cmp1_ns(value[12]), .t_cmp2_ns(value[13]), .t_budget_ns(value[14]), .kf1_v2(value[15]),
        .v1_start, .v2_start, .noise_seed, .y1, .y2, .v1, .v2, .late1, .late2);

    task automatic read_params(input string path);
        int fd, got;
        reg [8*32-1:0] word;
        string name;
        real number;
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "cannot open the parameter file %s", path);
        for (int k = 0; k < COUNT; k++) begin
            got = $fscanf(fd, "%s %f\n", word, number);
            name = string'(word);
            if (got != 2) $fatal(1, "%s: entry %0d (%s) is not a name and a number", path, k + 1, name_of(k));
            if (name != name_of(k)) $fatal(1, "%s: entry %0d is %s, expected %s", path, k + 1, name, name_of(k));
            if (!(number == number) || number > 1.0e30 || number < -1.0e30)
                $fatal(1, "%s: %s is not finite", path, name);
            value[k] = number;
        end
        got = $fscanf(fd, "%s", word);
        if (got == 1) $fatal(1, "%s: more than %0d entries", path, COUNT);
        $fclose(fd);
    endtask

    initial begin
        int fd;
        if (!$value$plusargs("params=%s", params_path)) $fatal(1, "no +params=FILE");
        if (!$value$plusargs("out=%s", out_path)) $fatal(1, "no +out=FILE");
        if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "no +cycles=N");
        void'($value$plusargs("stimulus=%s", stimulus));
        void'($value$plusargs("amplitude=%f", amplitude));
        void'($value$plusargs("bin=%d", bin));
        void'($value$plusargs("seed=%d", seed));
        void'($value$plusargs("noise_seed=%d", noise_seed));
        void'($value$plusargs("v1_start=%f", v1_start));
        void'($value$plusargs("v2_start=%f", v2_start));
        if (stimulus == "white") kind = WHITE;
        else if (stimulus == "tone") kind = TONE;
        else if (stimulus == "dc") kind = DC;
        else if (stimulus == "file") begin
            kind = FILE;
            if (!$value$plusargs("u_file=%s", u_path)) $fatal(1, "stimulus file: no +u_file=FILE");
            u_fd = $fopen(u_path, "r");
            if (u_fd == 0) $fatal(1, "cannot open %s", u_path);
        end
        else $fatal(1, "stimulus %s: expected white, tone or dc", stimulus);
        read_params(params_path);
        stimulus_state = seed_state(seed, 0);
        fd = $fopen(out_path, "w");
        if (fd == 0) $fatal(1, "cannot write %s", out_path);
        // Reset as an edge (an initial value is no event): the states take their start values
        // and the noise stream its seed.
        #1 rst_n = 1'b0;
        #1 rst_n = 1'b1;
        for (n = 0; n < cycles; n++) begin
            case (kind)
                WHITE: begin
                    stimulus_state = next(stimulus_state);
                    u = amplitude * (2.0 * unit(stimulus_state) - 1.0);
                end
                FILE: if ($fscanf(u_fd, "%f\n", u) != 1) $fatal(1, "%s: no input for cycle %0d", u_path, n);
                TONE:  u = amplitude * $sin(TWO_PI * real'((longint'(n) * bin) % longint'(cycles)) / real'(cycles));
                default: u = amplitude;
            endcase
            #1 clk = 1'b1;
            #1 clk = 1'b0;
            $fwrite(fd, "%0d %0d\n", y1, y2);
        end
        $fclose(fd);
        $display("late1 = %0d", late1);
        $display("late2 = %0d", late2);
        $finish;
    end
endmodule
