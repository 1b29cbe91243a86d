"""Write top.sp, the whole-macro deck, whose buffer rows and bridge vectors are regular, with its fault copies."""

from pathlib import Path

BITS = range(16)
DOWN = range(15, -1, -1)
CONTROLS = ("decide", "bias_en", "mp", "mn", "trimq0", "trimq1", "trimq2")
OUTPUTS = ["decide", "mp", "mn", "bias_en", "trimq2", "trimq1", "trimq0"] + [f"id{i}" for i in DOWN] + [f"mask{i}" for i in DOWN] + ["sdo", "id_valid"]
SAVED = ["clk", "rst_n", "en", "decide", "bias_en", "sdo", "id_valid"] + [f"id{i}" for i in BITS] + [f"mask{i}" for i in BITS] + [f"q{i}" for i in BITS]


def rows(words, per_line=16):
    return ["+ " + " ".join(words[start:start + per_line]) for start in range(0, len(words), per_line)]


STRICT = [".option chgtol=1e-16 xtrtol=7"]
LOOSE = [
    "* The screen runs at reltol 1e-3, which gave the IDs, masks and valid cycles of 1e-4, and its screen power within",
    "* 0.4 % at tt and 0.7 % at ff_hot, in the comparison of the design failure notes at under half the CPU time. The",
    "* other whole-circuit decks keep 1e-4.",
    ".option reltol=1e-3 chgtol=1e-16 xtrtol=7",
]


def deck(tolerance=LOOSE):
    bridged = ["clk", "rst_n", "en", "trim_low", "trim_high"] + [f"q{i}" for i in DOWN] + [f"v{i}" for i in DOWN]
    controller_inputs = ["d_clk", "d_rst_n", "d_en", "d_trim_low", "d_trim_high", "d_trim_high"] + [f"d_q{i}" for i in DOWN] + [f"d_v{i}" for i in DOWN]
    lines = [
        "* top: the whole macro through one start-up screen, controller in d_cosim",
        "* written by benches/top.py",
        ".include ../circuits/mooring_id_analog.spice",
        "",
        "* supplies ramp from 0 V",
        "vdda vdda 0 pwl(0 0 2u {vdd})",
        "vddd vddd 0 pwl(0 0 2u {vddd})",
        "",
        "* reference from a source with a real output impedance",
        "iiref vdda iref dc 2u",
        "rirefout vdda iref 10meg",
        "",
        "* reset, enable and trim 3 from the system",
        "vrst rst_n 0 pwl(0 0 4u 0 4.002u {vddd})",
        "ven en 0 pwl(0 0 5.2u 0 5.202u {vddd})",
        "vtrimhigh trim_high 0 {vddd}",
        "vtrimlow trim_low 0 0",
        "",
        "* clock with real edges through a kit buffer",
        "vclk clk_source 0 pulse(0 {vddd} 0.5u 2n 2n 498n 1u)",
        "rclk clk_source clk_pin 1k",
        "xbclk clk clk_pin vddd 0 sg13g2_buf_2",
        "",
        "xanalog iref decide_a bias_en_a mp_a mn_a trimq0_a trimq1_a trimq2_a",
        *rows([f"q{i}" for i in BITS]),
        *rows([f"v{i}" for i in BITS]),
        "+ vdda 0 vddd 0 mooring_id_analog",
        "",
        "* Slice outputs cross straight into the controller's bridges with their wire loads. Kit buffers there cost",
        "* a sixth of the run, and the bridges' threshold at half of VDDD stands for the controller's input cells.",
    ]
    for name in ("q", "v"):
        lines += [f"xw{name}{i} {name}{i} 0 cparasitic c=5f" for i in BITS]
    lines += ["", "* controller outputs to the analog top through kit buffers"]
    lines += [f"xb{name} {name}_a {name} vddd 0 sg13g2_buf_1" for name in CONTROLS]
    lines += [
        "",
        "ainputs [" + " ".join(bridged) + "]",
        "+ [" + " ".join("d_" + name for name in bridged) + "] input_bridge",
        ".model input_bridge adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p",
        "",
        "acontroller [" + " ".join(controller_inputs) + "]",
        "+ [" + " ".join("d_" + name for name in OUTPUTS) + "] controller_model",
        '.model controller_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/controller.vvp"]',
        "",
        "aoutputs [" + " ".join("d_" + name for name in OUTPUTS) + "]",
        "+ [" + " ".join(OUTPUTS) + "] output_bridge",
        ".model output_bridge dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=0.5n t_fall=0.5n",
        "",
        ".csparam analog_supply={vdd}",
        ".csparam logic_threshold={vddd/2}",
        "",
        "* Any XSPICE device lowers the truncation error factor to 1, and xtrtol puts it back to 7. The charge tolerance",
        "* of 0.1 fC lets the step be cut ahead of each latch regeneration, where longer steps ended in a NaN iterate.",
        *tolerance,
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save vdda#branch " + " ".join(SAVED),
        "tran 20n 70u 0 5n",
        "shell sh $ROOT/benches/cpu_time.sh",
        "",
        "* analog power while the bias is on, reference included",
        "meas tran bias_on when v(bias_en)=$&logic_threshold rise=1",
        "meas tran bias_off when v(bias_en)=$&logic_threshold fall=1",
        "meas tran supply_current avg i(vdda) from=$&bias_on to=$&bias_off",
        "let power_uw = -supply_current * analog_supply * 1e6",
        'echo "power_uw = $&power_uw"',
        "",
        "linearize " + " ".join(SAVED),
        "wrdata top.txt " + " ".join(f"v({name})" for name in SAVED),
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


CLOCKS = [f"xanalog.ck{i}" for i in BITS]


def with_clocks(text):
    """The deck with the sixteen slice clocks saved and written beside the pins."""
    text = text.replace("save vdda#branch ", "save vdda#branch " + " ".join(CLOCKS) + " ", 1)
    text = text.replace("linearize ", "linearize " + " ".join(CLOCKS) + " ", 1)
    return text.replace("wrdata top.txt ", "wrdata top.txt " + " ".join(f"v({name})" for name in CLOCKS) + " ", 1)


def iref_absent_deck():
    """The top deck with nothing on the IREF pin."""
    text = deck(STRICT).replace("* reference from a source with a real output impedance\niiref vdda iref dc 2u\nrirefout vdda iref 10meg\n",
                          "* IREF left open\n", 1)
    return "* top_iref_absent: the top deck with no reference current\n" + with_clocks(text).split("\n", 1)[1]


def enable_source(*edges):
    """EN raised at the trigger, then dropped and raised at the given times."""
    level = "{vddd}"
    points = ["0 0 5.2u 0 5.202u {vddd}"]
    for edge in edges:
        after = "0" if level == "{vddd}" else "{vddd}"
        points.append(f"{edge * 1e6:g}u {level} {(edge + 2e-9) * 1e6:g}u {after}")
        level = after
    return "ven en 0 pwl(" + " ".join(points) + ")"


QUIET_SHUNT = [
    "* The shunt of the sign-off options ties every node to ground through 10 GOhm, the devices' internal gate nodes too,",
    "* and drew about 66 nA of the 92 nA that the idle macro took from VDDA at tt. It is raised here, where the idle",
    "* current is measured.",
    ".option rshunt=1e12",
]


def interrupted_deck(title, about, stop, edges):
    """The top deck with EN dropped in the plus phase, saving the slice clocks and the macro's own supply current."""
    text = deck(STRICT).replace("ven en 0 pwl(0 0 5.2u 0 5.202u {vddd})", enable_source(*edges), 1)
    text = text.replace("* reset, enable and trim 3 from the system", f"* reset and trim 3 from the system, {about}", 1)
    text = text.replace("tran 20n 70u 0 5n", f"tran 20n {stop * 1e6:g}u 0 5n", 1)
    text = text.replace("+ vdda 0 vddd 0 mooring_id_analog", "+ vdda_macro 0 vddd 0 mooring_id_analog\n\n* the macro's own supply current, without the reference\nvmacro vdda vdda_macro 0", 1)
    text = text.replace(".option chgtol=1e-16 xtrtol=7\n", ".option chgtol=1e-16 xtrtol=7\n\n" + "\n".join(QUIET_SHUNT) + "\n", 1)
    text = with_clocks(text)
    text = text.replace("save vdda#branch ", "save vdda#branch vmacro#branch ", 1)
    text = text.replace("linearize ", "linearize vmacro#branch ", 1)
    text = text.replace("wrdata top.txt ", "wrdata top.txt i(vmacro) ", 1)
    return f"* {title}\n" + text.split("\n", 1)[1]


# EN falls 0.2 us into the high phase of the first plus decision. The short deck ends once the bias has been off for
# four cycles, and the restart deck raises EN again after two and runs to the end of the second screen.
ABORT = 20.7e-6
ABORT_STOP = 28e-6
RESTART = (20.7e-6, 26.7e-6)
RESTART_STOP = 92e-6


def abort_deck():
    return interrupted_deck("top_abort: the top deck with EN dropped during the plus phase", "enable dropped mid-screen",
                            ABORT_STOP, [ABORT])


def restart_deck():
    return interrupted_deck("top_restart: the top deck with EN dropped during the plus phase and raised again",
                            "enable dropped mid-screen and raised again", RESTART_STOP, RESTART)


if __name__ == "__main__":
    Path(__file__).with_name("top.sp").write_text(deck())
    Path(__file__).with_name("top_iref_absent.sp").write_text(iref_absent_deck())
    Path(__file__).with_name("top_abort.sp").write_text(abort_deck())
    Path(__file__).with_name("top_restart.sp").write_text(restart_deck())
