"""The block simulations that give the model its parameters at a corner (benches/model.py, benches/model4.py):
the prefilter from the bench's source with one unit plate (`prefilter_deck`), and the OTA with its bias
(`ota_deck`, benches/ota_ac.sp); `block_figures` runs both and reads their figures.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from beglif import rig
from beglif.figures import figure
from beglif.raw import run_ngspice

RS = 1e3                   # the bench's source resistance per side
F = 20e3                   # the prefilter's transfer is read here


def prefilter_deck(head: str, unit: tuple[float, float]) -> str:
    """The prefilter alone: DC resistance of one leg, AC transfer from the source at 20 kHz and its -3 dB
    frequency; and the biquad's unit plate (w, l), both as the netlists draw them."""
    return f"""* model: prefilter at the corner
{head}
{rig.prefilter_fixture(RS)}* one unit plate of the biquad
VCU cu 0 dc 0 ac 1
XCU cu 0 cap_cmim w={unit[0]:.6g} l={unit[1]:.6g}
.control
set num_threads=1
op
let rleg = 1m / i(vam)
echo "rleg_ohm = $&rleg"
ac lin 1 {F:g} {F:g}
let p = (v(outp) - v(outn))
let pmag = abs(p)
let cu = abs(imag(i(vcu))) / (2 * pi * {F:g})
echo "p_mag = $&pmag"
echo "cu_f = $&cu"
ac dec 100 10k 100meg
let pdb = db(v(outp) - v(outn))
meas ac pole_hz when pdb=-3.0103 fall=1
echo "pole_hz = $&pole_hz"
.endc
.end
"""


def ota_deck(head: str) -> str:
    """benches/ota_ac.sp with its own model and cell lines replaced by the corner's."""
    return rig.at_corner("ota_ac.sp", head)


@dataclass(frozen=True)
class BlockFigures:
    """The model's parameters from the block simulations at one corner."""
    r_leg: float         # one prefilter leg's DC resistance, ohm
    p_mag: float         # |P(20 kHz)| of the prefilter from the source
    pole: float          # the prefilter's -3 dB frequency with the source, Hz
    c_unit: float        # one unit plate, F
    a0_db: float         # the OTA's DC gain, dB
    gbw: float           # the OTA's unity-gain frequency with 3 pF a side, Hz
    i_ota_ua: float      # one OTA's supply current
    i_bias_ua: float     # the bias block's, with its divider

    @property
    def r_source(self) -> float:
        """Rs + Rpre, ohm."""
        return RS + self.r_leg

    @property
    def a0(self) -> float:
        return 10 ** (self.a0_db / 20)


def block_figures(run: Path, head: str, unit: tuple[float, float]) -> BlockFigures:
    """Run the prefilter deck and the OTA deck in `run` and read their figures (beglif.figures raises on a
    figure missing or garbled; beglif.raw on a failed run)."""
    log_pre = run_ngspice(prefilter_deck(head, unit), run, "prefilter")
    log_ota = run_ngspice(ota_deck(head), run, "ota")
    return BlockFigures(
        r_leg=figure(log_pre, "rleg_ohm"), p_mag=figure(log_pre, "p_mag"), pole=figure(log_pre, "pole_hz"),
        c_unit=figure(log_pre, "cu_f"), a0_db=figure(log_ota, "dc_gain_db"), gbw=figure(log_ota, "gbw_mhz") * 1e6,
        i_ota_ua=figure(log_ota, "i_ota_ua"), i_bias_ua=figure(log_ota, "i_bias_ua"))
