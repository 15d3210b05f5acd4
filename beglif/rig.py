"""What surrounds the IP in the command benches' decks (benches/harness.spice, taken by `sources`), the
block deck benches/ota_ac.sp put at the corner (`at_corner`), and a plain top-level deck with the corner's
header and cells (`deck_text`). Values refer to the header's .param vdd.
"""
from __future__ import annotations

import re
from pathlib import Path

BENCHES = Path(__file__).resolve().parents[1] / "benches"
HARNESS = BENCHES / "harness.spice"

# Options of every top-level transient that starts from rest (the plain decks write the same line by hand):
# 10 GOhm and 1 fF from every net to ground keep the matrix solvable in the supply ramp (doc/failures.md).
TRAN_OPTIONS = "method=gear reltol=1e-4 rshunt=1e10 cshunt=1e-15"


def harness(part: str) -> str:
    """The line that takes one part of benches/harness.spice: cells, supplies, clock, logic, chip or adc."""
    return f".lib {HARNESS} {part}"


def sources(vin_p: str = "dc 0", vin_n: str = "dc 0", clk_level: str | None = None, chip: str = "chip") -> str:
    """The bench around `XDUT ... beglif` (chip) or `XDUT ... beglif4` (chip4), with the harness's cells: a deck
    that takes it includes no other part of benches/harness.spice.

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
{harness(chip)}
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


class RigError(Exception):
    """A deck takes a fixture file that is not there."""


def inline_fixtures(text: str) -> str:
    """`text` with each line `.include $ROOT/benches/FILE` replaced by the lines of that file, in place."""
    out = []
    for line in text.splitlines():
        m = re.match(r"\.include\s+\$ROOT/benches/(\S+)\s*$", line.strip(), re.I)
        if not m:
            out.append(line)
            continue
        path = BENCHES / m.group(1)
        if not path.is_file():
            raise RigError(f"{line.strip()}: no {path}")
        out += path.read_text().splitlines()
    return "\n".join(out) + "\n"


def at_corner(deck: str, head: str, control: str | None = None) -> str:
    """Block deck `deck` of benches/ with its fixture files inlined (`inline_fixtures`), its own model,
    temperature, cell and vdd lines left out and `head` (the lines that include the corner's header and cells)
    under its title; with `control`, that text in place of its .control section and all after it."""
    keep = []
    for line in inline_fixtures((BENCHES / deck).read_text()).splitlines():
        low = line.strip().lower()
        if control is not None and low.startswith(".control"):
            break
        if low.startswith((".lib", ".temp", ".include", ".param vdd")):
            continue
        keep.append(line)
    body = "\n".join(keep[1:]) + (f"\n{control}" if control is not None else "")
    return f"{keep[0]}\n{head}\n{body}\n"


# the deck's one transient: tran TSTEP TSTOP TSTART TMAX uic
TRAN_LINE = re.compile(r"^(\s*tran\s+\S+\s+\S+\s+\S+\s+)(\S+)(\s+uic\s*)$", re.MULTILINE | re.IGNORECASE)
OWN_PARAM = re.compile(r"^\.param\s+([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$", re.MULTILINE | re.IGNORECASE)


class DeckError(Exception):
    """A plain deck that cannot be run as written."""


def deck_text(deck: str, header: str, cells: str, root: Path, params: dict[str, str] | None = None) -> str:
    """The deck with the header and cells under its title and $ROOT resolved; each of params in place of the
    value of the deck's one `.param NAME=VALUE` line, and each of the deck's own parameters written out at
    its marks {NAME}; `{max_step}` marks the maximum step of its one transient."""
    lines = deck.splitlines()
    if not lines or not lines[0].startswith("*"):
        raise DeckError("a deck starts with its title line, a comment")
    body = "\n".join(lines[1:]).replace("$ROOT", str(root))
    own = OWN_PARAM.findall(body)
    values = dict(own)
    if len(values) != len(own):
        raise DeckError("the deck sets one of its parameters twice")
    for name, value in (params or {}).items():
        if name not in values:
            raise DeckError(f"expected one '.param {name}=VALUE' line, found none")
        values[name] = value
    body = OWN_PARAM.sub(lambda m: f".param {m.group(1)}={values[m.group(1)]}", body)
    for name, value in values.items():
        body = body.replace(f"{{{name}}}", value)
    if "{max_step}" in body:
        raise DeckError("the deck already holds the text {max_step}")
    found = TRAN_LINE.findall(body)
    if len(found) != 1:
        raise DeckError(f"expected one 'tran TSTEP TSTOP TSTART TMAX uic' line, found {len(found)}")
    body = TRAN_LINE.sub(lambda m: m.group(1) + "{max_step}" + m.group(3), body)
    return f"{lines[0]}\n.include {header}\n.include {cells}\n{body}\n"
