`timescale 1ns/1ps

// Self-checking testbench for hoist_seq against a cycle model
module hoist_seq_tb;

    localparam int PERIOD = 10;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       start;
    logic       stop;
    logic [2:0] code;
    wire  [6:0] on;
    wire  [2:0] pre;
    wire        oen;
    wire        shtn;
    wire        tmo;

    integer failures = 0;
    integer checks = 0;
    integer seed = 7321;
    integer cycle = 0;

    hoist_seq dut (
        .clk(clk), .rst_n(rst_n), .start(start), .stop(stop), .code(code),
        .on(on), .pre(pre), .oen(oen), .shtn(shtn), .tmo(tmo)
    );

    always #(PERIOD / 2) clk = ~clk;

    always @(posedge clk) cycle <= cycle + 1;

    // Reference model
    // Phases are counted in clocks spent so far, and every output is derived from the phase.
    localparam int P_IDLE = 0, P_SETUP = 1, P_STIM = 2, P_GAP = 3, P_SHORT = 4;

    integer m_phase = P_IDLE;
    integer m_clocks = 0;
    integer m_stim_clocks = 0;
    integer m_gap_clocks = 10;
    integer m_level = 0;
    bit     m_armed = 1'b0;
    bit     m_tmo = 1'b0;

    function automatic integer short_length(input integer stim_clocks);
        return (stim_clocks > 100) ? stim_clocks : 100;
    endfunction

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            m_phase = P_IDLE;
            m_clocks = 0;
            m_stim_clocks = 0;
            m_gap_clocks = 10;
            m_level = 0;
            m_armed = 1'b0;
            m_tmo = 1'b0;
        end else begin
            m_clocks = m_clocks + 1;
            case (m_phase)
                P_IDLE: begin
                    if (start === 1'b1 && m_armed) begin
                        m_armed = 1'b0;
                        if (stop !== 1'b1) begin
                            m_phase = P_SETUP;
                            m_clocks = 0;
                            m_level = code;
                            m_tmo = 1'b0;
                        end
                    end else if (start === 1'b0) begin
                        m_armed = 1'b1;
                    end
                end
                P_SETUP: begin
                    if (stop === 1'b1) begin
                        m_phase = P_SHORT;
                        m_clocks = 0;
                        m_stim_clocks = 0;
                    end else if (m_clocks == 17) begin
                        m_phase = P_STIM;
                        m_clocks = 0;
                    end
                end
                P_STIM: begin
                    if (stop === 1'b1) begin
                        m_phase = P_GAP;
                        m_gap_clocks = 10;
                        m_stim_clocks = m_clocks;
                        m_clocks = 0;
                    end else if (m_clocks == 1024) begin
                        // The timeout gap covers the oen tail and one clock after it
                        m_phase = P_GAP;
                        m_gap_clocks = 2;
                        m_stim_clocks = 1024;
                        m_clocks = 0;
                        m_tmo = 1'b1;
                    end
                end
                P_GAP: begin
                    if (m_clocks == m_gap_clocks) begin
                        m_phase = P_SHORT;
                        m_clocks = 0;
                    end
                end
                P_SHORT: begin
                    if (m_clocks == short_length(m_stim_clocks)) begin
                        m_phase = P_IDLE;
                        m_clocks = 0;
                        m_armed = 1'b0;
                    end
                end
            endcase
            if (m_phase != P_IDLE)
                m_armed = 1'b0;
        end
    end

    function automatic logic [12:0] model_outputs();
        logic [6:0] m_on;
        logic [2:0] m_pre;
        logic       m_oen, m_shtn;
        m_on = '0;
        m_pre = '0;
        m_oen = 1'b0;
        m_shtn = 1'b0;
        case (m_phase)
            P_SETUP: begin
                m_pre = m_level[2:0];
                m_shtn = (m_clocks == 16);
            end
            P_STIM: begin
                m_on = 7'((1 << m_level) - 1);
                m_oen = 1'b1;
                m_shtn = 1'b1;
            end
            P_GAP: begin
                m_oen = (m_clocks == 0);
                m_shtn = 1'b1;
            end
            default: ;
        endcase
        return {m_on, m_pre, m_oen, m_shtn, m_tmo};
    endfunction

    // Comparison
    task automatic compare(input string where);
        logic [12:0] expected, actual;
        expected = model_outputs();
        actual = {on, pre, oen, shtn, tmo};
        checks = checks + 1;
        if (actual !== expected) begin
            failures = failures + 1;
            if (failures <= 20)
                $display("MISMATCH %s cycle %0d phase %0d clocks %0d: on=%b pre=%b oen=%b shtn=%b tmo=%b, expected on=%b pre=%b oen=%b shtn=%b tmo=%b",
                         where, cycle, m_phase, m_clocks, on, pre, oen, shtn, tmo,
                         expected[12:6], expected[5:3], expected[2], expected[1], expected[0]);
        end
    endtask

    always @(negedge clk) compare("clock");

    // Output switch against the short, independent of the model
    // The short is on while shtn is low. The two must never be on together, and neither may
    // turn on on the edge where the other turns off. A reset drops both at once, so the
    // sample after a reset is not checked for edges.
    logic last_oen = 1'b0;
    logic last_shtn = 1'b0;
    bit   reset_since_sample = 1'b1;

    always @(negedge rst_n) reset_since_sample = 1'b1;

    always @(negedge clk) begin
        checks = checks + 1;
        if (oen !== 1'b0 && shtn !== 1'b1) begin
            failures = failures + 1;
            if (failures <= 20)
                $display("OVERLAP at cycle %0d: oen=%b shtn=%b", cycle, oen, shtn);
        end
        if (!reset_since_sample) begin
            checks = checks + 1;
            if ((last_oen && !oen && last_shtn && !shtn) || (!last_oen && oen && !last_shtn && shtn)) begin
                failures = failures + 1;
                if (failures <= 20)
                    $display("SAME EDGE at cycle %0d: oen %b to %b, shtn %b to %b",
                             cycle, last_oen, oen, last_shtn, shtn);
            end
        end
        last_oen = oen;
        last_shtn = shtn;
        reset_since_sample = !rst_n;
    end

    // Directed timing checks, independent of the model
    task automatic expect_bit(input logic value, input logic wanted, input string what);
        checks = checks + 1;
        if (value !== wanted) begin
            failures = failures + 1;
            if (failures <= 20)
                $display("TIMING %s at cycle %0d: got %b, expected %b", what, cycle, value, wanted);
        end
    endtask

    // Stimulus steps
    // Inputs change 1 ns after the falling edge, away from the sampling edge and the comparison.
    task automatic step(input integer clocks);
        repeat (clocks) begin
            @(negedge clk);
            #1;
        end
    endtask

    task automatic drive(input logic start_value, input logic stop_value);
        start = start_value;
        stop = stop_value;
    endtask

    task automatic wait_idle();
        integer guard;
        guard = 0;
        while (m_phase != P_IDLE && guard < 5000) begin
            step(1);
            guard = guard + 1;
        end
    endtask

    task automatic pulse(input logic [2:0] value, input integer stim_clocks);
        code = value;
        drive(1'b1, 1'b0);
        step(1);
        drive(1'b0, 1'b0);
        code = ~value;
        step(16 + stim_clocks);
        drive(1'b0, 1'b1);
        step(1);
        drive(1'b0, 1'b0);
        wait_idle();
        step(2);
    endtask

    task automatic do_reset(input integer low_clocks);
        #2;
        rst_n = 1'b0;
        #1;
        compare("reset");
        step(low_clocks);
        rst_n = 1'b1;
        step(1);
    endtask

    // Normal pulse with every edge of the timing reference checked
    task automatic timed_pulse(input logic [2:0] value, input integer stim_clocks);
        logic [6:0] units;
        units = 7'((1 << value) - 1);
        code = value;
        drive(1'b1, 1'b0);
        step(1);
        drive(1'b0, 1'b0);
        // E0 has passed: SETUP
        expect_bit(pre === value, 1'b1, "pre after E0");
        expect_bit(shtn, 1'b0, "shtn after E0");
        expect_bit(oen, 1'b0, "oen after E0");
        step(15);
        expect_bit(shtn, 1'b0, "shtn after E0+15");
        step(1);
        expect_bit(shtn, 1'b1, "shtn after E0+16");
        expect_bit(oen, 1'b0, "oen after E0+16");
        step(1);
        expect_bit(oen, 1'b1, "oen after E0+17");
        expect_bit(on === units, 1'b1, "on after E0+17");
        expect_bit(pre === 3'd0, 1'b1, "pre after E0+17");
        step(stim_clocks - 1);
        drive(1'b0, 1'b1);
        step(1);
        // Es has passed: GAP with the oen tail
        expect_bit(oen, 1'b1, "oen after Es");
        expect_bit(on === 7'd0, 1'b1, "on after Es");
        expect_bit(shtn, 1'b1, "shtn after Es");
        step(1);
        expect_bit(oen, 1'b0, "oen after Es+1");
        expect_bit(shtn, 1'b1, "shtn after Es+1");
        step(8);
        expect_bit(shtn, 1'b1, "shtn after Es+9");
        step(1);
        expect_bit(shtn, 1'b0, "shtn after Es+10");
        drive(1'b0, 1'b0);
        step(short_length(stim_clocks) - 1);
        expect_bit(m_phase == P_SHORT, 1'b1, "model in SHORT before its end");
        step(1);
        expect_bit(m_phase == P_IDLE, 1'b1, "model in IDLE after SHORT");
        step(2);
    endtask

    // SHORT length probed with a start
    // SHORT and IDLE drive the same outputs, so a start is raised on the last SHORT clock. It
    // must be ignored there and, held high, is not taken in IDLE either. A SHORT that ends
    // early lets the start in.
    task automatic short_probe(input integer stim_clocks);
        integer gap_clocks;
        code = 3'd3;
        drive(1'b1, 1'b0);
        step(1);
        drive(1'b0, 1'b0);
        step(16 + stim_clocks);
        if (stim_clocks < 1024) begin
            drive(1'b0, 1'b1);
            gap_clocks = 10;
        end else begin
            gap_clocks = 2;
        end
        step(1);
        drive(1'b0, 1'b0);
        step(gap_clocks + short_length(stim_clocks) - 1);
        expect_bit(shtn, 1'b0, "shtn on the last SHORT clock");
        drive(1'b1, 1'b0);
        step(3);
        expect_bit(pre === 3'd0 && oen === 1'b0, 1'b1, "start on the last SHORT clock is ignored");
        expect_bit(m_phase == P_IDLE, 1'b1, "model in IDLE after the probed SHORT");
        drive(1'b0, 1'b0);
        step(2);
    endtask

    // Random traffic with code changes and occasional resets
    // Stop rate in STIM per thousand clocks, lowered in turns so the timeout fires too
    task automatic random_run(input integer clocks);
        integer r;
        integer stop_rate;
        for (int index = 0; index < clocks; index++) begin
            stop_rate = ((index / 10000) % 2 == 0) ? 8 : 1;
            r = $unsigned($random(seed)) % 1000;
            code = $random(seed);
            if (m_phase == P_IDLE)
                drive(r < 300, r < 20);
            else if (m_phase == P_STIM)
                drive(r < 500, r < stop_rate);
            else
                drive(r < 500, r < 5);
            if (r == 999) begin
                rst_n = 1'b0;
                #1;
                compare("random reset");
                step(1);
                rst_n = 1'b1;
            end
            step(1);
        end
        drive(1'b0, 1'b0);
        wait_idle();
        step(3);
    endtask

    integer stim_len;

    initial begin
        rst_n = 1'b0;
        start = 1'b0;
        stop = 1'b0;
        code = 3'd0;
        step(3);
        rst_n = 1'b1;
        step(3);

        // Normal pulse at each code
        for (int value = 0; value < 8; value++)
            timed_pulse(value[2:0], 20 + 3 * value);

        // Stimulation lengths around the minimum short
        for (stim_len = 97; stim_len <= 103; stim_len++)
            timed_pulse(3'd5, stim_len);
        timed_pulse(3'd7, 1);
        timed_pulse(3'd1, 400);
        short_probe(100);
        short_probe(250);
        short_probe(1024);

        // Stop in SETUP at several points, including the last SETUP clock
        for (int offset = 0; offset < 17; offset++) begin
            code = 3'd6;
            drive(1'b1, 1'b0);
            step(1);
            drive(1'b0, 1'b0);
            step(offset);
            drive(1'b0, 1'b1);
            step(1);
            drive(1'b0, 1'b0);
            expect_bit(oen, 1'b0, "oen after stop in SETUP");
            expect_bit(shtn, 1'b0, "shtn after stop in SETUP");
            wait_idle();
            step(2);
        end

        // Stop on the same clock as the start, then a clean start
        code = 3'd7;
        drive(1'b1, 1'b1);
        step(1);
        expect_bit(pre === 3'd0, 1'b1, "no SETUP after start with stop");
        drive(1'b1, 1'b0);
        step(5);
        expect_bit(m_phase == P_IDLE, 1'b1, "start held after a rejected start");
        drive(1'b0, 1'b0);
        step(2);
        pulse(3'd3, 12);

        // Start held high through a whole pulse and long after
        code = 3'd4;
        drive(1'b1, 1'b0);
        step(40);
        drive(1'b1, 1'b1);
        step(1);
        drive(1'b1, 1'b0);
        step(300);
        expect_bit(m_phase == P_IDLE, 1'b1, "no second start from a held start");
        expect_bit(oen, 1'b0, "oen with start held");
        drive(1'b0, 1'b0);
        step(1);
        pulse(3'd2, 5);

        // Start raised on the first IDLE clock after a pulse
        code = 3'd1;
        drive(1'b1, 1'b0);
        step(1);
        drive(1'b0, 1'b0);
        step(30);
        drive(1'b0, 1'b1);
        step(1);
        drive(1'b0, 1'b0);
        while (m_phase != P_IDLE)
            step(1);
        drive(1'b1, 1'b0);
        step(3);
        drive(1'b0, 1'b0);
        wait_idle();
        step(3);

        // Timeout sets tmo, which holds until the next start is taken
        code = 3'd7;
        drive(1'b1, 1'b0);
        step(1);
        drive(1'b0, 1'b0);
        step(17 + 1023);
        expect_bit(oen, 1'b1, "oen before timeout");
        expect_bit(tmo, 1'b0, "tmo before timeout");
        step(1);
        // Et has passed: oen tail, then one clock before the short
        expect_bit(oen, 1'b1, "oen after Et");
        expect_bit(on === 7'd0, 1'b1, "on after Et");
        expect_bit(shtn, 1'b1, "shtn after Et");
        expect_bit(tmo, 1'b1, "tmo after timeout");
        step(1);
        expect_bit(oen, 1'b0, "oen after Et+1");
        expect_bit(shtn, 1'b1, "shtn after Et+1");
        step(1);
        expect_bit(shtn, 1'b0, "shtn after Et+2");
        step(1023);
        expect_bit(shtn, 1'b0, "shtn after Et+1025");
        expect_bit(m_phase == P_SHORT, 1'b1, "model in SHORT before its end after a timeout");
        step(1);
        expect_bit(m_phase == P_IDLE, 1'b1, "model in IDLE after the timeout SHORT");
        wait_idle();
        step(50);
        expect_bit(tmo, 1'b1, "tmo held in IDLE");
        drive(1'b1, 1'b1);
        step(1);
        expect_bit(tmo, 1'b1, "tmo kept by a rejected start");
        drive(1'b0, 1'b0);
        step(1);
        pulse(3'd2, 10);
        expect_bit(tmo, 1'b0, "tmo cleared by the next start");

        // Stop on the clock the timeout would fire
        code = 3'd3;
        drive(1'b1, 1'b0);
        step(1);
        drive(1'b0, 1'b0);
        step(17 + 1023);
        drive(1'b0, 1'b1);
        step(1);
        drive(1'b0, 1'b0);
        expect_bit(tmo, 1'b0, "stop beats the timeout");
        expect_bit(shtn, 1'b1, "GAP after a stop at 1024");
        expect_bit(oen, 1'b1, "oen tail after a stop at 1024");
        step(9);
        expect_bit(shtn, 1'b1, "full GAP after a stop at 1024");
        step(1);
        expect_bit(shtn, 1'b0, "SHORT after the full GAP");
        wait_idle();
        step(2);

        // Stop held high through GAP and SHORT
        code = 3'd5;
        drive(1'b1, 1'b0);
        step(1);
        drive(1'b0, 1'b0);
        step(17 + 50);
        drive(1'b0, 1'b1);
        step(200);
        drive(1'b0, 1'b0);
        wait_idle();
        step(2);

        // Reset in each state
        for (int phase = P_SETUP; phase <= P_SHORT; phase++) begin
            code = 3'd7;
            drive(1'b1, 1'b0);
            step(1);
            drive(1'b0, 1'b0);
            if (phase >= P_STIM)
                step(20);
            if (phase >= P_GAP) begin
                drive(1'b0, 1'b1);
                step(1);
                drive(1'b0, 1'b0);
                step(3);
            end
            if (phase == P_SHORT)
                step(20);
            expect_bit(m_phase == phase, 1'b1, "reached phase before reset");
            do_reset(2);
            step(2);
        end
        do_reset(2);
        drive(1'b1, 1'b0);
        do_reset(3);
        expect_bit(m_phase == P_IDLE, 1'b1, "start held through reset is not taken");
        drive(1'b0, 1'b0);
        step(2);

        // Reset while tmo is set
        code = 3'd1;
        drive(1'b1, 1'b0);
        step(1);
        drive(1'b0, 1'b0);
        step(17 + 1024 + 10);
        expect_bit(tmo, 1'b1, "tmo set before reset");
        do_reset(1);
        expect_bit(tmo, 1'b0, "tmo cleared by reset");
        step(2);

        // Random sequences
        random_run(60000);

        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $finish(0);
    end

endmodule
