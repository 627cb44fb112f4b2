import os
import re
import subprocess
import time
from pathlib import Path

from hueboostpump.waveform import load_wrdata

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "spice" / "hueboostpump.spice"
PERIOD_NS = 200.0
TMAX_NS = 2.0

# Internal nodes saved for the figures; the well nodes give the junction peaks.
CHAIN = ["xdut.n1", "xdut.n2", "xdut.n3", "xdut.n4"]
WELLS = [f"xdut.xmainpump.w{stage}" for stage in range(1, 6)]
HOLD_GATES = [f"xdut.xmainpump.h{stage}" for stage in range(1, 6)]
CLAMP_WELLS = [f"xdut.xauxpump.x{stage}" for stage in range(1, 6)]
GATES = [f"xdut.g{stage}" for stage in range(1, 6)]
TIES = ["xdut.off", "xdut.xmainpump.tw1", "xdut.xauxpump.tx1"]
SAVED = ["vlcd", "vdd", "clk_pin", "en_pin", "xdut.k1", "xdut.vfb", "xdut.low", "xdut.pump", "ready",
         "xdut.wan", "xdut.wbn"] + CHAIN + WELLS + HOLD_GATES + CLAMP_WELLS + GATES + TIES

TESTBENCH = """\
* SUPPLY, REFERENCE AND CLOCK
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
vrefsrc vref_src 0 1.2
rref vref_src vref 10k
vclk clk_src 0 pulse(0 {vdd} 50n 1n 1n 99n 200n)
rclk clk_src clk_pin 200
ven en_src 0 pwl(0 0 {t_enable}n 0 {t_enable_edge}n {vdd}{disable})
ren en_src en_pin 1k
{trim_sources}
* DEVICE UNDER TEST
xdut vlcd vdd 0 vref clk_pin en_pin trim3 trim2 trim1 trim0 ready hueboostpump
cready ready 0 5f

* LOAD
cload vlcd 0 200p
{load}
{extra}"""

# A start-up load draws its full current only once VLCD has risen, so the bench
# never drives VLCD below ground.
LOADS = {
    "current": "iload vlcd 0 {load_ua}u",
    "startup": "bload vlcd 0 i=({load_ua}u)*min(1, max(v(vlcd), 0)/0.5)",
}

CONTROL = """\
.control
set num_threads=1
save {saved} i(vsupply)
* Large steps before a strobe mis-resolve the comparator's latch: Gear, a tighter
* relative tolerance and a 2 ns step limit decide as a 0.1 ns step limit does.
option method=gear reltol=1e-4
set wr_singlescale
set wr_vecnames
set numdgt=15
{analysis}rusage totiter traniter trantime tranpoints
wrdata {wavefile} {vectors} i(vsupply)
.endc
"""


# The run pauses at a set time and stops when VLCD has risen through a level after it.
RISE_AFTER = """\
stop when time > {after}e-9
{tran}delete all
stop when v(vlcd) > {level}
resume
"""

# The run pauses when READY first rises and goes on for a set time from there.
RUN_ON = """\
stop when v(ready) > {ready}
{tran}let run_on_end = time[length(time)-1] + {run_on}e-9
delete all
stop when time > $&run_on_end
resume
"""


def signoff_environment(bench):
    """Run folder, header, netlist and supply that signoff hands a command bench."""
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        raise SystemExit(f"{bench}: {missing} is not set; run it through signoff") from None
    folder.mkdir(parents=True, exist_ok=True)
    return folder, header, netlist, vdd


def trim_sources(code, vdd):
    """Static trim pins through 1 kOhm, TRIM3 the MSB."""
    lines = []
    for bit in range(4):
        level = vdd if (code >> bit) & 1 else 0
        lines.append(f"vtrim{bit} trim{bit}_src 0 {level}")
        lines.append(f"rtrim{bit} trim{bit}_src trim{bit} 1k")
    return "\n".join(lines) + "\n"


def float_drop():
    """The bench parameter float_drop: 0 where it is not set, None where it is negative."""
    text = os.environ.get("SIGNOFF_FLOAT_DROP")
    if text is None:
        return 0.0
    try:
        value = float(text)
    except ValueError:
        raise SystemExit(f"float_drop must be a number, got {text!r}") from None
    return value if value >= 0 else None


def initial_conditions(vlcd, vdd, drop=0.0):
    """Node voltages near regulation with every kick low, so held-code runs settle in a few cycles.

    Each hold gate Hk starts on its well, where the restore returns it after every pumped cycle
    of a start-up. A drop starts every Hk that far below its well instead, and None at the level
    it had with EN low before the EN-low state was defined, about VDD (6 - k)/5 (make reachable).
    """
    step = (vlcd - vdd) / 4.4
    levels = {"vlcd": vlcd}
    for stage in range(1, 5):
        node = vdd + step * (stage - 1) + (0.3 if stage > 1 else 0)
        levels[f"xdut.n{stage}"] = node
        levels[f"xdut.g{stage}"] = node
        levels[f"xdut.xmainpump.w{stage}"] = node + step
    levels["xdut.g5"] = vlcd
    levels["xdut.xmainpump.w5"] = levels["xdut.xmainpump.w4"]
    for stage in range(1, 6):
        well = levels[f"xdut.xmainpump.w{stage}"]
        levels[f"xdut.xmainpump.h{stage}"] = vdd * (6 - stage) / 5 if drop is None else well - drop
    return ".ic " + " ".join(f"v({node})={value:.3f}" for node, value in levels.items()) + "\n"


def write_deck(path, header, netlist, *, code, load_ua, stop_ns, start_ns=0.0, step_ns=1.0,
               vdd_value, vlcd_start=None, t_enable_ns=20.0, overrides="", run_on_ns=None,
               load="current", t_disable_ns=None, t_reenable_ns=None, extra="", stop_rise=None,
               extra_nodes=(), operating_point=False):
    """One transient of the whole circuit; vlcd_start gives a held-code start near regulation.

    With run_on_ns the run stops that long after READY first rises, or at stop_ns. With
    stop_rise, a time in ns and a level, it stops when VLCD rises through the level after that
    time. With operating_point the deck also writes its operating point beside the deck, as
    *_op.txt. extra holds further bench lines.
    """
    vdd = vdd_value
    disable = ""
    if t_disable_ns is not None:
        disable = f" {t_disable_ns}n {{vdd}} {t_disable_ns + 2}n 0"
    if t_reenable_ns is not None:
        if t_disable_ns is None or t_reenable_ns <= t_disable_ns + 2:
            raise ValueError("EN can rise again only after it has fallen")
        disable += f" {t_reenable_ns}n 0 {t_reenable_ns + 2}n {{vdd}}"
    saved = SAVED + list(extra_nodes)
    text = [f"hueboostpump whole circuit, code {code}, {load_ua} uA\n",
            f".include {header}\n", overrides,
            f".include {netlist}\n", f".include {TOP}\n",
            TESTBENCH.format(vdd="{vdd}", t_enable=t_enable_ns, t_enable_edge=t_enable_ns + 2, disable=disable,
                             trim_sources=trim_sources(code, vdd),
                             load=LOADS[load].format(load_ua=load_ua), extra=extra)]
    # The operating point holds the .ic nodes and solves the rest, so the divider, the
    # clamp wells and the logic start settled. uic would start them at 0 V instead.
    if vlcd_start is not None:
        text.append(initial_conditions(vlcd_start, vdd, float_drop()))
    vectors = " ".join(f"v({node})" for node in saved)
    analysis = f"tran {step_ns}n {stop_ns}n {start_ns}n {TMAX_NS}n\n"
    if operating_point:
        op_file = Path(path).with_name(Path(path).stem + "_op.txt")
        analysis = f"op\nwrdata {op_file} {vectors}\n" + analysis
    if run_on_ns is not None and stop_rise is not None:
        raise ValueError("run_on_ns and stop_rise each end the run; give one")
    if stop_rise is not None:
        analysis = RISE_AFTER.format(after=stop_rise[0], tran=analysis, level=stop_rise[1])
    if run_on_ns is not None:
        analysis = RUN_ON.format(ready=vdd / 2, tran=analysis, run_on=run_on_ns)
    text.append(CONTROL.format(saved=vectors, analysis=analysis,
                               wavefile=Path(path).with_suffix(".txt"), vectors=vectors))
    text.append(".end\n")
    Path(path).write_text("".join(text))
    return Path(path)


def start(deck):
    """Starts ngspice on a deck in the background, one thread, log beside the deck."""
    log = open(Path(deck).with_suffix(".log"), "w")
    process = subprocess.Popen(["ngspice", "-b", str(deck)], stdout=log, stderr=subprocess.STDOUT,
                               cwd=Path(deck).parent)
    return process, time.monotonic()


def finish(deck, process, extra_nodes=()):
    """Waits for a run and returns its waveforms and run statistics; any ngspice error fails."""
    code = process.wait()
    log_path = Path(deck).with_suffix(".log")
    log = log_path.read_text(errors="replace")
    errors = [line for line in log.splitlines()
              if re.search(r"\berror\b|singular|timestep too small|aborted", line, re.I)]
    if code != 0 or errors:
        raise RuntimeError(f"ngspice failed on {deck} (exit {code}): "
                           + ("; ".join(errors[:3]) or "see " + str(log_path)))
    stats = {}
    for key, pattern in (("cpu_s", r"Transient analysis time\s*=\s*([0-9.eE+-]+)"),
                         ("points", r"Transient timepoints\s*=\s*([0-9]+)"),
                         ("iterations", r"Transient iterations\s*=\s*([0-9]+)")):
        match = re.search(pattern, log)
        if not match:
            raise RuntimeError(f"no '{key}' line in {log_path}")
        stats[key] = float(match.group(1))
    names = ["time"] + [f"v({node})" for node in SAVED + list(extra_nodes)] + ["i(vsupply)"]
    waves = load_wrdata(Path(deck).with_suffix(".txt"), names)
    return waves, stats
