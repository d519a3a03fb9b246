// gayal-quad real-number model

module gayal_quad_model (
    input  logic        clk_step,
    input  logic        en,
    input  logic [31:0] t1,
    input  logic [31:0] t2,
    input  logic [31:0] t3,
    input  logic [31:0] t4,
    output real         v_load
);

    localparam real CARRIER_HZ = 2.44e9;
    localparam int  STEPS_PER_CYCLE = 64;
    localparam int  STEPS_PER_QUARTER = 16;
    localparam int  SLICES = 32;
    localparam real STEP_S = 1.0 / (STEPS_PER_CYCLE * CARRIER_HZ);

    // state vector
    localparam int V_CS = 0;
    localparam int V_OUT = 1;
    localparam int I_L = 2;

    // periods held in the code pipeline
    localparam int PREVIOUS = 0;
    localparam int CURRENT = 1;
    localparam int NEXT = 2;

    real vdda, r_pmos, r_nmos, c_series, c_shunt, l_series, r_series, r_load, t_edge, t_onarc;
    real edge_steps;
    real hold_steps;

    // discretised network, one set for each number of switches on to VDDA
    real phi [0:SLICES][0:2][0:2];
    real gamma_mean [0:SLICES][0:2];
    real gamma_tilt [0:SLICES][0:2];

    // quarter codes n1..n4 of the previous, current and next carrier period
    logic [0:2][1:4][5:0] quarter_code;
    logic [0:2][1:4][5:0] table_code;

    // Thevenin source of each step of the current period, in switches on to VDDA. The network is driven
    // with the mean and the tilt of the source over a step, which keeps an edge inside a step in place.
    real level_mean [0:STEPS_PER_CYCLE-1];
    real level_tilt [0:STEPS_PER_CYCLE-1];
    int  level_count [0:STEPS_PER_CYCLE-1];

    real x [0:2];
    real x_next [0:2];
    real u_mean;
    real u_tilt;
    int  index;
    int  count;
    int  step;
    int  period_start;

    // Read a required real plusarg
    task automatic read_real(input string name, output real value);
        string text, rest;
        int fields;
        if (!$value$plusargs({name, "=%s"}, text))
            $fatal(1, "gayal_quad_model: +%s is missing", name);
        // A sentinel after the text makes Icarus and Verilator alike count two fields for a whole number
        rest = "";
        fields = $sscanf({text, " ;"}, "%f %s", value, rest);
        if (fields != 2 || rest != ";")
            $fatal(1, "gayal_quad_model: +%s=%s is not a number", name, text);
    endtask

    // Integrate a unit step after the edge box once and twice, from minus infinity
    function automatic real ramp_1(input real position);
        real half;
        half = 0.5 * edge_steps;
        if (position <= -half)
            return 0.0;
        if (position >= half)
            return position;
        return (position + half) ** 2 / (2.0 * edge_steps);
    endfunction

    function automatic real ramp_2(input real position);
        real half;
        half = 0.5 * edge_steps;
        if (position <= -half)
            return 0.0;
        if (position >= half)
            return position ** 2 / 2.0 + edge_steps ** 2 / 24.0;
        return (position + half) ** 3 / (6.0 * edge_steps);
    endfunction

    // Average a unit step at onset over the step [stop - 1, stop), after the edge box
    function automatic real step_mean(input real onset, input real stop);
        return ramp_1(stop - onset) - ramp_1(stop - 1.0 - onset);
    endfunction

    // Take its first Legendre term over the same step, 3 times the mean of the source against 2 (t - centre)
    function automatic real step_tilt(input real onset, input real stop);
        return 3.0 * (ramp_1(stop - onset) + ramp_1(stop - 1.0 - onset)
                      - 2.0 * (ramp_2(stop - onset) - ramp_2(stop - 1.0 - onset)));
    endfunction

    // Add one constant-count segment of the ideal source to the step tables
    task automatic add_segment(input real start, input real finish, input int switches);
        int first, last;
        if (switches == 0 || finish <= start)
            return;
        first = $rtoi($floor(start - 0.5 * edge_steps)) + 1;
        last = $rtoi($ceil(finish + 0.5 * edge_steps));
        if (first < 0) first = 0;
        if (last > STEPS_PER_CYCLE - 1) last = STEPS_PER_CYCLE - 1;
        for (int stop = first; stop <= last; stop++) begin
            level_mean[stop] += switches * (step_mean(start, stop) - step_mean(finish, stop));
            level_tilt[stop] += switches * (step_tilt(start, stop) - step_tilt(finish, stop));
        end
    endtask

    // Read one quarter code from the pipeline
    function automatic int code_of(input int period, input int quarter);
        logic [71:0] flat;
        flat = quarter_code;
        return flat[71 - 6 * (4 * period + quarter - 1) -: 6];
    endfunction

    // Build the source tables of the current period from the three periods around it
    task automatic build_tables();
        real lead, lag, opening, boundary;
        int here, following, handover;
        for (int stop = 0; stop < STEPS_PER_CYCLE; stop++) begin
            level_mean[stop] = 0.0;
            level_tilt[stop] = 0.0;
        end

        // A late closing edge leaves the union of two quarters on, an early one their intersection,
        // because a slice on in both quarters stays on through the handover.
        lead = hold_steps > 0.0 ? hold_steps : 0.0;
        lag = hold_steps < 0.0 ? hold_steps : 0.0;
        for (int period = PREVIOUS; period <= NEXT; period++) begin
            for (int quarter = 1; quarter <= 4; quarter++) begin
                here = code_of(period, quarter);
                if (quarter < 4)
                    following = code_of(period, quarter + 1);
                else if (period < NEXT)
                    following = code_of(period + 1, 1);
                else
                    following = 0;
                if (hold_steps >= 0.0)
                    handover = here > following ? here : following;
                else
                    handover = here < following ? here : following;

                opening = (period - CURRENT) * STEPS_PER_CYCLE + (quarter - 1) * STEPS_PER_QUARTER;
                boundary = opening + STEPS_PER_QUARTER;
                add_segment(opening + lead, boundary + lag, here);
                add_segment(boundary + lag, boundary + lead, handover);
            end
        end

        for (int stop = 0; stop < STEPS_PER_CYCLE; stop++)
            level_count[stop] = $rtoi($floor(level_mean[stop] + 0.5));
        table_code = quarter_code;
    endtask

    // Discretise the output network for every switch count
    task automatic discretise();
        real g, m [0:2][0:2], b [0:2], work [0:2][0:7], factor, swap, magnitude, largest;
        int row;
        for (int on = 0; on <= SLICES; on++) begin
            g = on / (SLICES * r_pmos) + (SLICES - on) / (SLICES * r_nmos);

            // E dx/dt = A x + B u, with M = h inv(E) A and b = h inv(E) B:
            //   c_series dv_cs/dt  = g (u - v_cs - v_out)
            //   c_shunt  dv_out/dt = g (u - v_cs - v_out) - i_l
            //   l_series di_l/dt   = v_out - (r_series + r_load) i_l
            m[V_CS][V_CS] = -g * STEP_S / c_series;
            m[V_CS][V_OUT] = -g * STEP_S / c_series;
            m[V_CS][I_L] = 0.0;
            m[V_OUT][V_CS] = -g * STEP_S / c_shunt;
            m[V_OUT][V_OUT] = -g * STEP_S / c_shunt;
            m[V_OUT][I_L] = -STEP_S / c_shunt;
            m[I_L][V_CS] = 0.0;
            m[I_L][V_OUT] = STEP_S / l_series;
            m[I_L][I_L] = -(r_series + r_load) * STEP_S / l_series;
            b[V_CS] = g * STEP_S / c_series;
            b[V_OUT] = g * STEP_S / c_shunt;
            b[I_L] = 0.0;

            // Refuse time constants under 1e-7 of a step, because D below holds M squared and its solve
            // loses precision beyond that.
            for (int i = 0; i < 3; i++)
                for (int j = 0; j < 3; j++)
                    if (m[i][j] > 1e7 || m[i][j] < -1e7)
                        $fatal(1, "gayal_quad_model: a network time constant is under 1e-7 of the %g s step", STEP_S);

            // Pade (1,2) rule with D = I - 2M/3 + M^2/6:
            //   x' = inv(D) ((I + M/3) x + (I - M/6) b u_mean - (M/6) b u_tilt)
            // It is L-stable, so the switch and shunt time constant far below the step decays at once
            // where the trapezoidal rule would ring at half the step rate.
            for (int i = 0; i < 3; i++) begin
                for (int j = 0; j < 3; j++) begin
                    work[i][j] = (i == j) - 2.0 / 3.0 * m[i][j];
                    for (int k = 0; k < 3; k++)
                        work[i][j] += m[i][k] * m[k][j] / 6.0;
                    work[i][3 + j] = (i == j) + m[i][j] / 3.0;
                end
                work[i][6] = b[i];
                work[i][7] = 0.0;
                for (int k = 0; k < 3; k++) begin
                    work[i][6] -= m[i][k] * b[k] / 6.0;
                    work[i][7] -= m[i][k] * b[k] / 6.0;
                end
            end

            // solve with partial pivoting
            for (int column = 0; column < 3; column++) begin
                row = column;
                largest = 0.0;
                for (int i = column; i < 3; i++) begin
                    magnitude = work[i][column] < 0.0 ? -work[i][column] : work[i][column];
                    if (magnitude > largest) begin
                        largest = magnitude;
                        row = i;
                    end
                end
                if (largest == 0.0)
                    $fatal(1, "gayal_quad_model: singular network matrix at %0d switches on", on);
                for (int j = 0; j < 8; j++) begin
                    swap = work[column][j];
                    work[column][j] = work[row][j];
                    work[row][j] = swap;
                end
                for (int i = 0; i < 3; i++) begin
                    if (i == column) continue;
                    factor = work[i][column] / work[column][column];
                    for (int j = 0; j < 8; j++)
                        work[i][j] -= factor * work[column][j];
                end
            end
            for (int i = 0; i < 3; i++) begin
                for (int j = 0; j < 3; j++)
                    phi[on][i][j] = work[i][3 + j] / work[i][i];
                gamma_mean[on][i] = work[i][6] / work[i][i];
                gamma_tilt[on][i] = work[i][7] / work[i][i];
            end
        end
    endtask

    // Count the switches of a word selected in a quarter
    function automatic logic [5:0] selected(input logic [31:0] word);
        return en === 1'b1 ? $countones(word) : 0;
    endfunction

    initial begin
        read_real("vdda", vdda);
        read_real("r_pmos", r_pmos);
        read_real("r_nmos", r_nmos);
        read_real("c_series", c_series);
        read_real("c_shunt", c_shunt);
        read_real("l_series", l_series);
        read_real("r_series", r_series);
        read_real("r_load", r_load);
        read_real("t_edge", t_edge);
        read_real("t_onarc", t_onarc);

        // check the parameter ranges
        if (!(vdda > 0.0 && r_pmos > 0.0 && r_nmos > 0.0 && c_series > 0.0 && c_shunt > 0.0
              && l_series > 0.0 && r_load > 0.0))
            $fatal(1, "gayal_quad_model: vdda, r_pmos, r_nmos, c_series, c_shunt, l_series and r_load must be positive");
        if (r_series < 0.0)
            $fatal(1, "gayal_quad_model: r_series %g is negative", r_series);
        edge_steps = t_edge / STEP_S;
        hold_steps = t_onarc / STEP_S - STEPS_PER_QUARTER;
        if (edge_steps < 0.0 || edge_steps >= STEPS_PER_QUARTER)
            $fatal(1, "gayal_quad_model: t_edge %g s is not in [0, a quarter period)", t_edge);
        if (hold_steps <= -STEPS_PER_QUARTER || hold_steps >= STEPS_PER_QUARTER)
            $fatal(1, "gayal_quad_model: t_onarc %g s is not in (0, half a period)", t_onarc);

        discretise();
        quarter_code = '0;
        build_tables();
        for (int i = 0; i < 3; i++)
            x[i] = 0.0;
        v_load = 0.0;
        step = 0;
        period_start = -STEPS_PER_QUARTER / 2;
    end

    always @(posedge clk_step) begin
        // Sample the codes at the period boundary and play them one period later, because the edge box
        // and the late closing edge of quarter 4 reach into the following period.
        if (step - period_start == STEPS_PER_CYCLE) begin
            period_start = step;
            quarter_code[PREVIOUS] = quarter_code[CURRENT];
            quarter_code[CURRENT] = quarter_code[NEXT];
            quarter_code[NEXT] = {selected(t1), selected(t2), selected(t3), selected(t4)};
            if (quarter_code != table_code)
                build_tables();
        end

        // advance the network over the step just ended
        index = step - period_start;
        count = level_count[index];
        u_mean = level_mean[index] / SLICES * vdda;
        u_tilt = level_tilt[index] / SLICES * vdda;
        x_next[V_CS] = phi[count][V_CS][V_CS] * x[V_CS] + phi[count][V_CS][V_OUT] * x[V_OUT]
                     + phi[count][V_CS][I_L] * x[I_L]
                     + gamma_mean[count][V_CS] * u_mean + gamma_tilt[count][V_CS] * u_tilt;
        x_next[V_OUT] = phi[count][V_OUT][V_CS] * x[V_CS] + phi[count][V_OUT][V_OUT] * x[V_OUT]
                      + phi[count][V_OUT][I_L] * x[I_L]
                      + gamma_mean[count][V_OUT] * u_mean + gamma_tilt[count][V_OUT] * u_tilt;
        x_next[I_L] = phi[count][I_L][V_CS] * x[V_CS] + phi[count][I_L][V_OUT] * x[V_OUT]
                    + phi[count][I_L][I_L] * x[I_L]
                    + gamma_mean[count][I_L] * u_mean + gamma_tilt[count][I_L] * u_tilt;
        x[V_CS] = x_next[V_CS];
        x[V_OUT] = x_next[V_OUT];
        x[I_L] = x_next[I_L];
        v_load = r_load * x[I_L];
        step++;
    end

endmodule
