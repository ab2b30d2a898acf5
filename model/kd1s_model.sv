`timescale 1ns / 1ps

module kd1s_model #(parameter int PATHS = 8) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             test,
    input  logic [4:0]       trim,
    input  real              vin,
    output logic [PATHS-1:0] d,
    output logic             ck100
);

    localparam int HALF = PATHS / 2;

    // references and capacitors
    real vref = 0.9;
    real vcm = 0.6;
    real vth = 0.6;
    real vhalf = 0.45;
    real vtest = 0.45;
    real cs = 100e-15;
    real cf = 400e-15;
    real trim_unit = 4e-15;

    // input switch, and the charge a transfer puts on SUM beyond Cs*(VDAC - VS), in fC and fC/V
    real ron = 733.0;
    real qerr0_fc = 0.0;
    real qerr1_fc = 0.0;
    real qslope0_fc = 0.0;
    real qslope1_fc = 0.0;

    // integrator
    real ugf_mhz = 262.0;
    real tail_ua = 150.0;
    real cload_ff = 370.0;
    real int_min = 0.29;
    real int_max = 0.75;
    real gain_db = 45.0;
    real ota_offset_mv = 0.0;
    real beta = 0.0;

    // comparator, and strobe to half of the transfer's charge on sum
    real comp_delay_ns = 0.3;
    real comp_offset_mv = 0.0;
    real transfer0_ns = 0.3;
    real transfer1_ns = 0.3;
    real transfer_slope0_ns = 0.0;
    real transfer_slope1_ns = 0.0;

    // sampling noise
    real noise_uv = 0.0;
    longint unsigned seed = 1;
    real int_start = 0.6;

    // state
    real plate [PATHS];
    real vdac [PATHS];
    real int_v;
    real target;
    real tau_int;
    real slew;
    real leak;
    real tau_switch;
    real last_edge;
    real last_clock;
    real period;
    real frame_int;
    int phase;
    longint unsigned noise_state;
    real spare_normal;
    bit have_spare;

    initial begin
        void'($value$plusargs("vref=%f", vref));
        void'($value$plusargs("vcm=%f", vcm));
        void'($value$plusargs("vth=%f", vth));
        void'($value$plusargs("vhalf=%f", vhalf));
        void'($value$plusargs("vtest=%f", vtest));
        void'($value$plusargs("cs=%f", cs));
        void'($value$plusargs("cf=%f", cf));
        void'($value$plusargs("trim_unit=%f", trim_unit));
        void'($value$plusargs("ron=%f", ron));
        void'($value$plusargs("qerr0_fc=%f", qerr0_fc));
        void'($value$plusargs("qerr1_fc=%f", qerr1_fc));
        void'($value$plusargs("qslope0_fc=%f", qslope0_fc));
        void'($value$plusargs("qslope1_fc=%f", qslope1_fc));
        void'($value$plusargs("ugf_mhz=%f", ugf_mhz));
        void'($value$plusargs("tail_ua=%f", tail_ua));
        void'($value$plusargs("cload_ff=%f", cload_ff));
        void'($value$plusargs("int_min=%f", int_min));
        void'($value$plusargs("int_max=%f", int_max));
        void'($value$plusargs("gain_db=%f", gain_db));
        void'($value$plusargs("ota_offset_mv=%f", ota_offset_mv));
        void'($value$plusargs("beta=%f", beta));
        void'($value$plusargs("comp_delay_ns=%f", comp_delay_ns));
        void'($value$plusargs("comp_offset_mv=%f", comp_offset_mv));
        void'($value$plusargs("transfer0_ns=%f", transfer0_ns));
        void'($value$plusargs("transfer1_ns=%f", transfer1_ns));
        void'($value$plusargs("transfer_slope0_ns=%f", transfer_slope0_ns));
        void'($value$plusargs("transfer_slope1_ns=%f", transfer_slope1_ns));
        void'($value$plusargs("noise_uv=%f", noise_uv));
        void'($value$plusargs("seed=%d", seed));
        void'($value$plusargs("int_start=%f", int_start));

        tau_int = 1.0 / (2.0 * 3.14159265358979 * ugf_mhz * 1e-3);
        slew = tail_ua * 1e-6 / (cload_ff * 1e-15) * 1e-9;
        leak = (cs / cf) / $pow(10.0, gain_db / 20.0);
        tau_switch = ron * cs * 1e9;
        noise_state = seed * 64'h9E3779B97F4A7C15 + 64'h2545F4914F6CDD1D;
        have_spare = 0;
        int_v = int_start;
        target = int_start;
        last_edge = 0.0;
        last_clock = 0.0;
        period = 1.25;
        frame_int = int_start;
        phase = PATHS - 1;
        d = '0;
        ck100 = 0;
        for (int k = 0; k < PATHS; k++) begin
            plate[k] = 0.0;
            vdac[k] = 0.0;
        end
    end

    // seeded noise, identical in every simulator
    function automatic longint unsigned xorshift(input longint unsigned state);
        longint unsigned x;
        x = state;
        x = x ^ (x << 13);
        x = x ^ (x >> 7);
        x = x ^ (x << 17);
        return x;
    endfunction

    function automatic real uniform_open(input longint unsigned x);
        return (real'(x >> 11) + 0.5) / 9007199254740992.0;
    endfunction

    task automatic normal(output real value);
        real u1, u2, radius;
        if (have_spare) begin
            have_spare = 0;
            value = spare_normal;
        end else begin
            noise_state = xorshift(noise_state);
            u1 = uniform_open(noise_state);
            noise_state = xorshift(noise_state);
            u2 = uniform_open(noise_state);
            radius = $sqrt(-2.0 * $ln(u1));
            value = radius * $cos(2.0 * 3.14159265358979 * u2);
            spare_normal = radius * $sin(2.0 * 3.14159265358979 * u2);
            have_spare = 1;
        end
    endtask

    // single pole towards the target, slew limited at the tail current
    function automatic real settle(input real start, input real goal, input real span);
        real error, linear_span, left;
        error = goal - start;
        if (span <= 0.0)
            return start;
        if (error > slew * tau_int) begin
            linear_span = (error - slew * tau_int) / slew;
            if (linear_span >= span)
                return start + slew * span;
            left = span - linear_span;
            return goal - slew * tau_int * $exp(-left / tau_int);
        end
        if (error < -slew * tau_int) begin
            linear_span = (-error - slew * tau_int) / slew;
            if (linear_span >= span)
                return start - slew * span;
            left = span - linear_span;
            return goal + slew * tau_int * $exp(-left / tau_int);
        end
        return goal - error * $exp(-span / tau_int);
    endfunction

    function automatic real clip(input real value);
        if (value > int_max)
            return int_max;
        if (value < int_min)
            return int_min;
        return value;
    endfunction

    function automatic real source(input real vin_now, input logic test_now);
        return test_now ? vtest : vin_now;
    endfunction

    // johnson counter, sampling, strobe and transfer
    always @(posedge clk or negedge rst_n) begin
        real now, kick, noise, vs, excess, delay;
        int sample_path;
        now = $realtime;
        if (!rst_n) begin
            phase = PATHS - 1;
            ck100 <= 0;
        end else begin
            if (now > last_clock)
                period = now - last_clock;
            last_clock = now;
            int_v = clip(settle(int_v, target, now - last_edge));
            vs = source(vin, test);

            phase = (phase + 1) % PATHS;
            sample_path = (phase + HALF) % PATHS;

            // path phase leaves sum before the loop has settled, with sum beta*(INT - INT*) off its
            // static level, and keeps that charge on its plate
            target = target + (cs / cf) * beta * (int_v - target);

            // every tracking path follows vs through its switch
            for (int k = 0; k < PATHS; k++)
                if (((phase - k + PATHS) % PATHS) < HALF && k != phase)
                    plate[k] = vs + (plate[k] - vs) * $exp(-period / tau_switch);
            plate[phase] = vs + (vdac[phase] - vs) * $exp(-period / tau_switch);

            // sample and strobe
            normal(noise);
            plate[sample_path] = plate[sample_path] + noise * noise_uv * 1e-6;
            if (int_v + comp_offset_mv * 1e-3 > vth) begin
                d[sample_path] <= #(comp_delay_ns) 1'b1;
                vdac[sample_path] = vref;
                excess = qerr1_fc + qslope1_fc * plate[sample_path];
                delay = transfer1_ns + transfer_slope1_ns * plate[sample_path];
            end else begin
                d[sample_path] <= #(comp_delay_ns) 1'b0;
                vdac[sample_path] = 0.0;
                excess = qerr0_fc + qslope0_fc * plate[sample_path];
                delay = transfer0_ns + transfer_slope0_ns * plate[sample_path];
            end

            // the whole charge arrives as a step once half of it is on sum
            // sum sits ota_offset_mv off vcm, and the path leaves sum at that level
            kick = (cs / cf) * (plate[sample_path] - vdac[sample_path] + ota_offset_mv * 1e-3)
                   - excess * 1e-15 / cf - leak * (target - vcm);
            if (sample_path == 0)
                kick = kick + (real'(trim) - 16.0) * trim_unit * vhalf / cf;
            int_v = clip(settle(int_v, target, delay));
            // only INT is clipped: charge beyond the OTA's range waits on sum and leaves with the paths
            target = target + kick;
            if (sample_path == PATHS - 1)
                frame_int = target;

            if (phase == 1)
                ck100 <= 1;
            if (phase == (1 + HALF) % PATHS)
                ck100 <= 0;
            last_edge = now + delay;
        end
        if (!rst_n) begin
            last_edge = now;
            last_clock = now;
        end
    end

endmodule
