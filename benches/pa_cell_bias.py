import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from doherty import bias, ngspice  # noqa: E402

VCC = 1.5                   # collectors and the upper-base midpoint
TAP_OHM = 2.0               # interstage winding from the centre tap to each lower base
SWEEP = "dec 20 1k 100g"    # loop gain
LOADED_MA = 3.0             # added DC load of the second loop-gain run, above the base current at Psat drive
SINK_STEP_MA = 0.1          # source capability sweep
SINK_END_MA = 40.0

# The cell's ports as in use: collectors and VCAS2 at VCC, VBIAS into the lower bases through the
# winding resistance. VPORT reads the current out of the VBIAS port, ISINK adds DC load there.
BENCH = """* pa_cell bias bench: {title}
.include "{header}"
.include "{netlist}"
.param vcc={vcc} loop_va={va} loop_ia={ia} sink={sink}m
VVDD vdd 0 {{vdd}}
VCCP outp 0 {{vcc}}
VCCN outn 0 {{vcc}}
VCAS vcas2 0 {{vcc}}
VPORT vbias tap 0
RTAPP tap inp {tap}
RTAPN tap inn {tap}
ISINK tap 0 DC {{sink}}
XDUT inp inn outp outn vcas2 vbias vdd 0 pa_cell

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
{analysis}
.endc
.end
"""

REST = """op
let iq_p = -i(vccp)
let iq_n = -i(vccn)
let vb_p = v(inp)
let vb_n = v(inn)
let vbias = v(vbias)
let vref = v(xdut.vref)
let feed = i(vport)
print iq_p iq_n vb_p vb_n vbias vref feed"""
REST_NAMES = ("iq_p", "iq_n", "vb_p", "vb_n", "vbias", "vref", "feed")


class Bench:
    def __init__(self, folder, header, netlist):
        self.folder = folder
        self.header = header
        self.netlist = netlist

    def run(self, name, analysis, va=0, ia=0, sink=0.0):
        deck = BENCH.format(title=name, header=self.header, netlist=self.netlist, vcc=VCC, va=va, ia=ia,
                            sink=sink, tap=TAP_OHM, analysis=analysis)
        self.last = ngspice.run(deck, self.folder / name, name)
        return self.folder / name

    def rest(self):
        self.run("rest", REST)
        printed = ngspice.values(self.last)
        if missing := [name for name in REST_NAMES if name not in printed]:
            raise bias.BiasError("the operating point printed no value for " + ", ".join(missing))
        return [printed[name] for name in REST_NAMES]

    def loop(self, label, driven, sink):
        """Low-frequency loop gain in dB, unity-gain frequency and phase margin at one DC load."""
        # a port keeps the bench's node name, an extracted piece of it lies inside the cell
        driven_node = "vbias" if driven.lower() == "vbias" else f"xdut.{driven.lower()}"
        frequency, gain = bias.injection(lambda name, analysis, va, ia: self.run(f"{label}_{name}", analysis, va, ia, sink),
                                         driven_node, SWEEP)
        (self.folder / f"{label}_loop_gain.txt").write_text(
            "".join(f"{f:.6e} {g.real:.6e} {g.imag:.6e}\n" for f, g in zip(frequency, gain)))
        return bias.margins(frequency, gain)

    def source(self):
        self.run("load", f"dc isink 0 {SINK_END_MA}m {SINK_STEP_MA}m\nwrdata load.txt v(vbias) i(vport)")
        load = ngspice.table(self.folder / "load" / "load.txt", 3, header=True)
        return bias.source_capability(load[:, 0], load[:, 1], load[:, 2])


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    except KeyError as error:
        sys.stderr.write(f"bias: {error.args[0]} is not set; signoff runs this bench\n")
        return 1

    try:
        probed, driven = bias.break_loop(netlist, "pa_cell", "VBIAS", "sg13_lv_nmos")
        (folder / "probed.spice").write_text(probed)
        bench = Bench(folder, header, str(folder / "probed.spice"))
        iq_p, iq_n, vb_p, vb_n, vbias, vref, feed = bench.rest()
        level, unity, rest_margin = bench.loop("rest", driven, 0.0)
        _, _, loaded_margin = bench.loop("loaded", driven, LOADED_MA)
        source = bench.source()
        least_at, margin = bias.least({"rest": rest_margin, "loaded": loaded_margin})
    except (bias.BiasError, ngspice.SpiceError) as error:
        sys.stderr.write(f"bias: {error}\n")
        return 1

    print(f"* loop broken at the feedback gates on {driven}, loaded run at {LOADED_MA:g} mA added")
    print(f"* least phase margin in the {least_at} run")
    print(f"iq_p_ma = {iq_p * 1e3:.4f}")
    print(f"iq_n_ma = {iq_n * 1e3:.4f}")
    print(f"vb_p_v = {vb_p:.5f}")
    print(f"vb_n_v = {vb_n:.5f}")
    print(f"vbias_v = {vbias:.5f}")
    print(f"vref_v = {vref:.5f}")
    print(f"rest_feed_ma = {feed * 1e3:.4f}")
    print(f"loop_gain_db = {level:.3f}")
    print(f"loop_unity_mhz = {unity / 1e6:.4f}")
    print(f"loop_pm_rest_deg = {rest_margin:.3f}")
    print(f"loop_pm_loaded_deg = {loaded_margin:.3f}")
    print(f"loop_pm_deg = {margin:.3f}")
    print(f"source_ma = {source * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
