// Behavioural model of the Badgiro GIDL wake timer, for OpenVAF and ngspice.

// ngspice loads the compiled model with pre_osdi in the deck's control block,
// and an instance is an N line on a .model of type badgiro. The supply may be
// a DC source from t = 0 or a ramp, and no simulator option is needed: the
// model bounds its own time step at the folds and the output edges, so a
// plain tran with ngspice's defaults holds the frequency of the equation.
// The model is valid from 1.62 to 1.98 V, where it is fitted. Below 1.62 V it
// extrapolates its supply law down to 1.0 V, although the transistors leave
// that law below 1.55 V and run faster (204 Hz at 1.4 V, tt, code 32), and
// below v_start it holds out low and draws no supply current.

`include "disciplines.vams"

module badgiro(vdd, vss, vref, trim0, trim1, trim2, trim3, trim4, trim5, out);
    inout vdd, vss, out;
    input vref, trim0, trim1, trim2, trim3, trim4, trim5;
    electrical vdd, vss, vref, trim0, trim1, trim2, trim3, trim4, trim5, out;
    electrical x, s;                                // integrator and comparator states, in volts

    // The defaults are the fit that the model bench printed at tt
    // (signoff sim signoff/badgiro.toml model --corner tt), written in by
    // tclsh scripts/model.tcl defaults with its badgiro.model.

    // ARRAY CURRENT
    parameter real i_gidl = 1.39162e-12;            // A, GIDL current of one unit at 27 C
    parameter real tc_gidl = 0.000151501;           // 1/K
    parameter real i_junction = 3.18874e-15;        // A, junction current of one unit at 27 C
    parameter real ea = 0.8;                        // eV, junction activation energy
    parameter real i_leak = -1.63914e-13;           // A, code-independent leakage at 27 C
    parameter real tc_leak = 0.167471;              // 1/K
    parameter real i_leak_junction = 5.72712e-14;   // A
    parameter real vref0 = 1.45;                    // V
    parameter real v_gidl = 0.103 from (0:inf);     // V, from 0.99%/mV of frequency against vref at tt

    // TRIM PINS
    parameter real v_trim = 0.33;                   // V above vss, trim0's group half on
    parameter real v_trim_step = 0.031;             // V per bit
    parameter real v_trim_width = 0.07 from (0:inf); // V

    // CHARGE PER PERIOD
    parameter real q0 = 8.30548e-12 from (0:inf);   // C, at 27 C and 1.8 V
    parameter real qv1 = 0.8224;                    // 1/V
    parameter real qv2 = -0.0592741;                // 1/V^2
    parameter real qt1 = 0.000822832;               // 1/K
    parameter real qt2 = 4.67568e-08;               // 1/K^2
    parameter real beta = 1.02706;                  // exponent of the frequency in the array current
    parameter real i_ref = 9e-11 from (0:inf);      // A

    // SUPPLY AND OUTPUT
    parameter real i_supply_ratio = 6.82393;        // supply current over array current, above v_start
    parameter real r_out = 3.8e6 from (0:inf);      // ohm, output pull-up and pull-down
    parameter real c_out = 5e-15 from [0:inf);      // F, output wiring

    // OSCILLATOR
    parameter real tau_ratio = 1e-5 from (0:1e-3);  // comparator time constant over the period
    parameter real gain = 2 from (1:inf);           // comparator loop gain
    parameter real v_start = 0.9 from (0:inf);      // V, supply that releases the oscillator

    // Both states carry 1 nC per volt, far above the default chgtol of
    // 1e-14 C, so that reltol and not chgtol sets the truncation error of the
    // comparator jump.
    localparam real c_state = 1e-9;                 // F, integrator charge per volt
    localparam real c_fast = 1e-9;                  // F, comparator charge per volt
    localparam real t_anchor = 1e3;                 // s, integrator leak to 0 V
    localparam real v_start_width = 0.02;           // V
    localparam real t_hold = 1e-6;                  // s, comparator held low from t = 0
    localparam real hold_offset = 3;                // comparator offset below v_start
    localparam real s_width = 0.02;                 // V, width of the comparator state's sign
    localparam real k_boltzmann = 8.617333262e-5;   // eV/K
    localparam real t0 = 300.15;                    // K
    localparam real airy_zero = 2.338107410459767;  // first zero of Ai(-t)
    localparam real i_floor = 1e-21;                // A

    real bit0, bit1, bit2, bit3, bit4, bit5, code;
    real dtemp, junction, i_unit, i_code_free, i_array;
    real dv, q, freq;
    real tau, s_fold, x_fold, rate, overshoot, sign_s, high, running, started, hold, target, speed;

    // Smooth max(value, least), exact to exp(-(value - least)/width).
    analog function real soft_floor;
        input value, least, width;
        real value, least, width, margin;
        begin
            margin = (value - least)/width;
            if (margin > 0)
                soft_floor = value + width*ln(1 + exp(-margin));
            else
                soft_floor = least + width*ln(1 + exp(margin));
        end
    endfunction

    analog begin
        // TRIM CODE
        // Each group's switch is two thick-oxide nfets whose gates are the
        // pin, so a group turns on a few hundred millivolts above vss and not
        // at half the supply. A larger group needs more switch current, so
        // its threshold is higher by v_trim_step for each bit.
        bit0 = 0.5*(1 + tanh((V(trim0, vss) - v_trim)/v_trim_width));
        bit1 = 0.5*(1 + tanh((V(trim1, vss) - v_trim - v_trim_step)/v_trim_width));
        bit2 = 0.5*(1 + tanh((V(trim2, vss) - v_trim - 2*v_trim_step)/v_trim_width));
        bit3 = 0.5*(1 + tanh((V(trim3, vss) - v_trim - 3*v_trim_step)/v_trim_width));
        bit4 = 0.5*(1 + tanh((V(trim4, vss) - v_trim - 4*v_trim_step)/v_trim_width));
        bit5 = 0.5*(1 + tanh((V(trim5, vss) - v_trim - 5*v_trim_step)/v_trim_width));
        code = bit0 + 2*bit1 + 4*bit2 + 8*bit3 + 16*bit4 + 32*bit5;

        // ARRAY CURRENT
        dtemp = $temperature - t0;
        junction = exp(ea/k_boltzmann*(1/t0 - 1/$temperature));
        i_unit = i_gidl*(1 + tc_gidl*dtemp) + i_junction*junction;
        i_code_free = i_leak*(1 + tc_leak*dtemp) + i_leak_junction*junction;
        i_array = ((32 + code)*i_unit + i_code_free)*limexp((V(vref, vss) - vref0)/v_gidl);

        // Fitted coefficients can turn the current or the charge negative far
        // from the fitted range, and a supply ramp passes through 0 V, so both
        // are floored. The floors (1e-21 A and 5% of q0) leave normal
        // operation unchanged.
        i_array = soft_floor(i_array, i_floor, i_floor);

        // FREQUENCY
        dv = V(vdd, vss) - 1.8;
        q = q0*(1 + qv1*dv + qv2*dv*dv)*(1 + qt1*dtemp + qt2*dtemp*dtemp);
        q = soft_floor(q, 0.05*q0, 0.01*q0);
        freq = i_array/q*exp((beta - 1)*ln(i_array/i_ref));

        // COMPARATOR FOLDS
        // tau*ds/dt = tanh(gain*(s - x)) - s has its folds where
        // gain*(1 - s^2) = 1, at x = +-x_fold. tau scales with the period, so
        // that the stiffness of s against the time step is the same at every
        // frequency.
        tau = tau_ratio/freq;
        s_fold = sqrt(1 - 1/gain);
        x_fold = s_fold - 0.5*ln((1 + s_fold)/(1 - s_fold))/gain;

        // The comparator leaves a fold late, by airy_zero times
        // (tau^2/(rate*gain*s_fold))^(1/3) for an integrator slope of rate,
        // while x runs on past x_fold by overshoot. The slope is widened by
        // the same amount, so that the period stays 1/freq.
        overshoot = airy_zero*pow(pow(4*x_fold*tau_ratio, 2)/(gain*s_fold), 1.0/3);
        rate = 4*freq*(x_fold + overshoot);

        // START-UP
        // Below v_start, and for t_hold after t = 0, the integrator stands
        // still and an offset larger than the hysteresis leaves the
        // comparator only its low state. A DC operating point is therefore
        // taken on the low branch rather than at the unstable middle point,
        // and a supply that rises through v_start starts the oscillator with
        // the output low. A dip below v_start restarts it.
        running = 0.5*(1 + tanh((V(vdd, vss) - v_start)/v_start_width));
        if ($abstime >= t_hold)
            started = 1;
        else if ($abstime <= 0)
            started = 0;
        else
            started = pow($abstime/t_hold, 2)*(3 - 2*$abstime/t_hold);
        hold = 1 - running*started;
        rate = rate*running*started;

        // OSCILLATOR
        // The leak gives x an operating point. It lengthens the period by
        // (4*freq*t_anchor)^-2/3, which is below 1e-8 at 1 Hz.
        target = tanh(gain*(V(s) - V(x)) - hold_offset*hold);
        sign_s = tanh(V(s)/s_width);
        I(s) <+ c_fast*ddt(V(s)) + c_fast/tau*(V(s) - target);
        I(x) <+ c_state*ddt(V(x)) - c_state*rate*sign_s + c_state*V(x)/t_anchor;

        // TIME STEP
        // With steps far longer than tau the trapezoidal rule does not damp
        // s: Newton lands on the other branch before the fold, and the
        // output edge, taken inside one step, leaves ringing on the hd input.
        // The next step is therefore bounded twice: to a quarter of the
        // time left to the fold plus tau, so that the fold is approached
        // geometrically and left at the comparator's own time scale, and to
        // a quarter of the time s needs to reach 0 plus r_out*c_out, so that
        // the output edge is taken in steps no longer than its own RC.
        speed = abs(target - V(s))/tau;
        $bound_step(min(0.25*max(x_fold - V(x)*sign_s, 0)/(rate + 1e-20) + tau,
                        0.25*abs(V(s))/(speed + 1e-20) + r_out*c_out + 1e-3*tau));

        // OUTPUT AND SUPPLY
        high = 0.5*(1 + tanh(V(s)/s_width));
        I(vdd, out) <+ high*V(vdd, out)/r_out;
        I(out, vss) <+ (1 - high)*V(out, vss)/r_out + c_out*ddt(V(out, vss));
        I(vdd, vss) <+ i_supply_ratio*i_array*running;
    end
endmodule
