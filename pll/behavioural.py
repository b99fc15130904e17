"""Behavioural loop: xspice oscillator, divider and detector with the planned gains around the real logic."""


from pll import loopdeck, transistor

PLANNED = {
    "f_base": 211.5e6,     # band 0, fine code 0
    "unit": 0.76e6,        # one fine unit at 400 MHz, typical (0.19%)
    "coarse_tau": 61e-9,       # vc_dac bench, typical
    "fine_tau_track": 335e-9,  # R_F and C_F with C_I, vc_dac bench
    "fine_tau_fast": 82e-9,    # C_F held, through R_F and C_I, vc_dac bench
    "step_track": 0.00025,
    "step_middle": 0.001,
    "step_acquire": 0.01,
}

OUTPUT_NODES = {name: f"l_{name}" for name in loopdeck.CODES} | {"lock": "lock", "fb": "fb", "mod_clk": "mod_clk"}
INPUT_NODES = {"dco": "dco", "ref_clk": "ref_clk", "rst_b": "rst_b", "bb": "bb"}


def frequency(band, code, gains=PLANNED):
    """Planned oscillator frequency for a band and a 14-bit integral code."""
    return gains["f_base"] + gains["unit"] * (12 * band + code / 1024)


def deck(library, ratio, band, code, edges, stop, data_file, gains=PLANNED):
    bits = [*loopdeck.CODES, "lock"]
    analog = [f"a{name}" for name in bits]
    hi = " - ".join(f"v(acoarse_hi_b{k})" for k in range(3))
    lo = " - ".join(f"v(acoarse_lo_b{k})" for k in range(7))
    fine = " - ".join(f"v(afine_b{k})" for k in range(15))
    f_nominal = 50e6 * ratio
    lines = [
        "behavioural loop around the pll logic",
        f".param f_base={gains['f_base']} unit={gains['unit']} f_nominal={f_nominal}",
        f".param step_track={gains['step_track']} step_middle={gains['step_middle']} step_acquire={gains['step_acquire']}",
        loopdeck.reference_source("vref", "ref_a", edges),
        "aref [ref_a] [ref_clk] to_digital",
        f"vrst rst_a 0 pwl(0 0 {loopdeck.RESET_END:.3e} 0 {loopdeck.RESET_END + 0.1e-9:.3e} 1.8)",
        "arst [rst_a] [rst_b] to_digital",
        loopdeck.logic_block(library, ratio, band, code, INPUT_NODES, OUTPUT_NODES,
                             ports=(loopdeck.MODEL_INPUTS, loopdeck.MODEL_OUTPUTS)),
        *loopdeck.held_codes(loopdeck.CODES, transistor.control_levels(band, code >> 10), code, ratio, "l_", "", 1.8),
        f"aout [{' '.join(bits)} bb fb] [{' '.join(analog)} abb afb] to_analog",
        "",
        "* coarse path",
        f"bcoarse_set coarse_set 0 v = 1e-9*(f_base + unit*12*(8*(3 - {hi}) + 7 - {lo}))",
        "rcoarse coarse_set coarse 1k",
        f"ccoarse coarse 0 {gains['coarse_tau'] / 1e3:.4e}",
        "",
        "* fine path, its filter capacitor out in the fast gears",
        f"bfine_set fine_set 0 v = 1e-9*unit*(16 - {fine} - v(adither_b))",
        f"bfine_r fine_set fine i = (v(fine_set) - v(fine)) / (v(abypass) > 0.5 ? {gains['fine_tau_fast'] / 1e-12:.4e} : {gains['fine_tau_track'] / 1e-12:.4e})",
        "cfine fine 0 1p",
        f".ic v(coarse)={1e-9 * frequency(band, 0, gains):.6e} v(fine)={1e-9 * gains['unit'] * code / 1024:.6e}",
        "",
        "* proportional pair of the selected gear",
        "bprop prop 0 v = 1e-9*f_nominal*(2*v(abb) - 1)*(",
        "+ (v(agear1) < 0.5 && v(agear0) < 0.5 ? step_track : 0)",
        "+ + (v(agear1) < 0.5 && v(agear0) > 0.5 ? step_middle : 0)",
        "+ + (v(agear1) > 0.5 && v(agear0) < 0.5 ? step_acquire : 0))",
        "btune tune 0 v = v(coarse) + v(fine) + v(prop)",
        "",
        "* oscillator and detector; the divider runs inside the logic's library",
        "aosc tune dco oscillator",
        ".model oscillator d_osc(cntl_array=[0 1] freq_array=[0 1e9] duty_cycle=0.5 init_phase=0 rise_delay=1p fall_delay=1p)",
        "adecide fb ref_clk nil nil fb_seen fb_seen_b flop",
        "ainvert ref_clk ref_fall inverter",
        "aretime fb_seen_b ref_fall nil nil bb bb_b flop",
        ".model flop d_dff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=20p fall_delay=20p)",
        ".model inverter d_inverter(rise_delay=1p fall_delay=1p)",
        ".model to_digital adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)",
        ".model to_analog dac_bridge(out_low=0 out_high=1 t_rise=50p t_fall=50p)",
        "",
        ".control",
        "set num_threads=1",
        f"tran 50p {stop:.4e}",
        f"wrdata {data_file} v(ref_a) v(afb) v(alock) v(agear0) v(agear1) v(abb) v(tune)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


TRACES = ["ref", "fb", "lock", "gear0", "gear1", "bb", "tune"]
