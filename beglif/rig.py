"""What surrounds the IP in the command benches' decks (benches/harness.spice, taken by `sources`), and the
block deck benches/ota_ac.sp put at the corner (`at_corner`). Values refer to the header's .param vdd.
"""
from pathlib import Path

BENCHES = Path(__file__).resolve().parents[1] / "benches"
HARNESS = BENCHES / "harness.spice"

# Options of every top-level transient that starts from rest (the plain decks write the same line by hand):
# 10 GOhm and 1 fF from every net to ground keep the matrix solvable in the supply ramp (doc/failures.md).
TRAN_OPTIONS = "method=gear reltol=1e-4 rshunt=1e10 cshunt=1e-15"


def harness(part: str) -> str:
    """The line that takes one part of benches/harness.spice: cells, supplies, clock, logic, chip or adc."""
    return f".lib {HARNESS} {part}"


def sources(vin_p: str = "dc 0", vin_n: str = "dc 0", clk_level: str | None = None) -> str:
    """The bench around `XDUT ... beglif`, with the harness's cells: a deck that takes it includes no other
    part of benches/harness.spice.

    vin_p, vin_n: each input side's source against the common mode (VDD/2), through 1 kOhm.
    clk_level None: the 1 MHz clock runs (2 ns edges, through the chip's clock buffer) and every supply, bias
    and the input common mode ramp from 0 in 2 us (for a transient with uic); otherwise the clock is held at
    that level and every source is at its final value (a frozen phase).
    """
    if clk_level is None:
        ramp = "VRAMP ramp 0 PWL(0 0 2u 1)"
        clock = harness("clock")
    else:
        ramp = "VRAMP ramp 0 1"
        clock = f"VCLK clks 0 {clk_level}"
    return f"""{harness('cells')}
* supplies, bias and input common mode (the ADC has its own supply and reference)
{ramp}
BVDD vdd 0 V = {{vdd}} * v(ramp)
{harness('supplies')}
BCMIN cm 0 V = {{vdd/2}} * v(ramp)
* input through the front end's 1 kOhm per side
VSP sp cm {vin_p}
VSN sn cm {vin_n}
RSP sp vinp 1k
RSN sn vinn 1k
{clock}
{harness('logic')}
{harness('chip')}
{harness('adc')}
"""


def prefilter_fixture(rs: float = 1e3) -> str:
    """The prefilter from the bench's source resistance rs per side, driven 1 V differential (AC) at the
    common mode (outp, outn); and a second prefilter with 1 mV across its leg p, its output held at the
    common mode through the ammeter VAM, for one leg's DC resistance (1m / i(vam))."""
    return f"""VCM cm 0 {{vdd/2}}
VIP sp cm dc 0 ac 0.5
VIN sn cm dc 0 ac -0.5
RSP sp inp {rs:g}
RSN sn inn {rs:g}
XPRE inp inn outp outn 0 prefilter
VLA la cm dc 1m
VAM lb cm dc 0
XLEG la cm lb ln 0 prefilter
"""


def at_corner(deck: str, head: str, control: str | None = None) -> str:
    """Block deck `deck` of benches/ with its own model, temperature, cell and vdd lines left out and `head`
    (the lines that include the corner's header and cells) under its title; with `control`, that text in
    place of its .control section and all after it."""
    keep = []
    for line in (BENCHES / deck).read_text().splitlines():
        low = line.strip().lower()
        if control is not None and low.startswith(".control"):
            break
        if low.startswith((".lib", ".temp", ".include", ".param vdd")):
            continue
        keep.append(line)
    body = "\n".join(keep[1:]) + (f"\n{control}" if control is not None else "")
    return f"{keep[0]}\n{head}\n{body}\n"
