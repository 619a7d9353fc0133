import os
import re
import subprocess
from pathlib import Path

from model.errors import ModelError
from model.netlist import gain_groups, subckts
from model.stages import FIXED, STAGES

RESULT = re.compile(r"^@@ (\S+) (\S+)\s*$")
OP_NAMES = ("gm", "gmb", "gds")
BIAS = "xbias vdd 0 ibias ib_in ib_dcoc ib_g16 ib_g8 ib_fine ib_out ib_det pga_bias"

# The 100 ohm source of the chain's testbenches, split around the input common mode.
SOURCE = """vdiff d 0 dc 0 ac {drive}
vcm cm 0 {vicm}
esp sp cm d 0 0.5
esn sn cm d 0 -0.5
rsp sp inp 50
rsn sn inn 50
"""

# An ideal differential drive at a stage's input, for the stages' own noise.
DRIVE = """vdiff d 0 dc 0 ac 1
vcm cm 0 {input_cm}
esp inp cm d 0 0.5
esn inn cm d 0 -0.5
"""


# RUNNING

def spiceinit(folder):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ModelError("PDK_ROOT is not set")
    osdi = Path(root) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {osdi / name}" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    lines.append(f"setcs sourcepath = ( $sourcepath '{Path.cwd()}' )")
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def simulate(folder, name, title, body, header, netlist):
    """Run one deck in FOLDER; its '@@ key value' lines, as numbers."""
    return results(run_deck(folder, name, title, body, header, netlist), name)


def run_deck(folder, name, title, body, header, netlist):
    """Run one deck in FOLDER with the corner's header and the cells; its log."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(f"{title}\n.include {Path(header).resolve()}\n.include {Path(netlist).resolve()}\n{body}\n.end\n")
    log = folder / f"{name}.log"
    # signoff's own time-out on the testbench bounds the run
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode != 0 or re.search(r"^\s*Error", text, re.MULTILINE | re.IGNORECASE):
        raise ModelError(f"{name}: ngspice failed, see {log}")
    return text


def results(text, name="deck"):
    found = {}
    for line in text.splitlines():
        match = RESULT.match(line.strip())
        if match:
            key, value = match.groups()
            try:
                found[key] = float(value)
            except ValueError:
                raise ModelError(f"{name}: {key} = {value} is not a number") from None
    if not found:
        raise ModelError(f"{name}: no result printed")
    return found


def need(found, key, name):
    if key not in found:
        raise ModelError(f"{name}: no {key}")
    return found[key]


# DECKS

def gain_and_noise(plus, minus):
    """Control lines: the gain from the input pins at 1 MHz and the input noise at 10 MHz."""
    return f"""let a = (v({plus}) - v({minus}))/(v(inp) - v(inn))
let a_re = real(a)
let a_im = imag(a)
echo "@@ gain.re $&a_re"
echo "@@ gain.im $&a_im"
noise v({plus},{minus}) vdiff lin 1 10e6 10e6
let irn = inoise_spectrum
echo "@@ noise $&irn"
.endc"""


FRONT_AC = """* loop transfer at both G4 states
alterparam inject = 1
foreach state 1 0
  alterparam g4_level = $state
  reset
  ac lin 1 1e6 1e6
  let h = (v(bufp) - v(bufn))/(v(sensep) - v(sensen))
  let h_re = real(h)
  let h_im = imag(h)
  echo "@@ loop_re_g4_$state $&h_re"
  echo "@@ loop_im_g4_$state $&h_im"
  destroy all
end

* follower gain and input noise
alterparam inject = 0
alterparam drive = 1
alterparam g4_level = 1
reset
ac lin 1 1e6 1e6
""" + gain_and_noise("bufp", "bufn")


def front_deck(sense_cm, vicm, dc_only=False):
    """Input buffer and offset loop, loaded by gain16, the loop closed at DC only."""
    return f""".param drive=0
.param inject=0
.param g4_level=1
.param vicm={vicm}
vdd vdd 0 {{vdd}}
ibias vdd ibias 10u
{BIAS}
{SOURCE}
xin vdd 0 inp inn bufp bufn gp gn ib_in pga_input_buffer
xdcoc vdd 0 sensep sensen gp gn g4 ib_dcoc pga_dcoc
vg4 g4 0 {{g4_level*vdd}}
xload vdd 0 bufp bufn loadp loadn loadbit ib_g16 pga_gain16
vloadbit loadbit 0 {{vdd}}

* loop closed at DC through a stand-in for the chain's gain; the inductors open
* it above a millihertz and the capacitors inject the test signal
esensep closep 0 value={{{sense_cm} + 5*(v(bufp) - v(bufn))}}
esensen closen 0 value={{{sense_cm} - 5*(v(bufp) - v(bufn))}}
lbreakp closep sensep 1e9
lbreakn closen sensen 1e9
cinjp injp sensep 1e3
cinjn injn sensen 1e3
vinjp injp 0 dc 0 ac {{inject/2}}
vinjn injn 0 dc 0 ac {{inject/2}} 180

.control
op
let buffer_cm = (v(bufp) + v(bufn))/2
echo "@@ buffer_cm $&buffer_cm"
{".endc" if dc_only else FRONT_AC}"""


def stage_deck(stage, input_cm, devices, load):
    """A gain stage at the previous stage's output common mode, loaded by its next stage."""
    pins = " ".join(f"bit_{pin}" for pin in stage.pins)
    sources = "\n".join(f"vbit_{pin} bit_{pin} 0 {{bits*vdd}}" for pin in stage.pins)
    prints = "\n".join(f"let op_{i} = @n.xdut.{device.name}.n{device.model}[{name}]\n"
                       f"echo \"@@ {device.name}.{name}.$bits $&op_{i}\""
                       for i, (device, name) in enumerate((d, n) for d in devices for n in OP_NAMES))
    return f""".param bits=1
vdd vdd 0 {{vdd}}
ibias vdd ibias 10u
{BIAS}
{DRIVE.format(input_cm=input_cm)}
xdut vdd 0 inp inn outp outn {pins} {stage.bias} {stage.cell}
{sources}
{load}

.control
foreach bits 1 0
  alterparam bits = $bits
  reset
  op
  let output_cm = (v(outp) + v(outn))/2
  echo "@@ output_cm.$bits $&output_cm"
  let tail = v(xdut.csf)
  echo "@@ tail.$bits $&tail"
{prints}
end

* input noise with every bit high
alterparam bits = 1
reset
noise v(outp,outn) vdiff lin 1 10e6 10e6
let irn = inoise_spectrum
echo "@@ noise $&irn"
.endc"""


def output_deck(input_cm):
    """The output buffer at the fine stage's output common mode, with 2 pF per side."""
    return f"""vdd vdd 0 {{vdd}}
ibias vdd ibias 10u
{BIAS}
{DRIVE.format(input_cm=input_cm)}
xdut vdd 0 inp inn outp outn ib_out pga_output_buffer
cloadp outp 0 2p
cloadn outn 0 2p

.control
op
let output_cm = (v(outp) + v(outn))/2
echo "@@ output_cm $&output_cm"
ac lin 1 1e6 1e6
""" + gain_and_noise("outp", "outn")


LOADS = {
    "pga_gain16": "xload vdd 0 outp outn loadp loadn loadbit ib_g8 pga_gain8\nvloadbit loadbit 0 {vdd}",
    "pga_gain8": "xload vdd 0 outp outn loadp loadn loadbit2 loadbit1 loadbit0 ib_fine pga_fine\n"
                 "vloadbit2 loadbit2 0 {vdd}\nvloadbit1 loadbit1 0 {vdd}\nvloadbit0 loadbit0 0 {vdd}",
    "pga_fine": "xload vdd 0 outp outn loadp loadn ib_out pga_output_buffer\ncloadp loadp 0 2p\ncloadn loadn 0 2p",
}


# PARAMETERS

def stage_parameters(stage, found, inputs, loads):
    """Each switched group's input figures with its bit high and load figures with it low.

    The fixed group is on in both states, and its figures are kept for each:
    NAME_high with every bit high and NAME_low with every bit low.
    """
    def total(state, devices, name):
        return sum(need(found, f"{device.name}.{name}.{state}", stage.short) for device in devices)

    groups = {}
    for group in inputs:
        units = sum(device.fingers for device in inputs[group])
        if group == FIXED:
            figures = {}
            for suffix, state in (("high", "1"), ("low", "0")):
                figures.update({f"{name}_input_{suffix}": total(state, inputs[group], name) for name in ("gm", "gds")})
                figures.update({f"{name}_load_{suffix}": total(state, loads[group], name) for name in OP_NAMES})
        else:
            figures = {f"{name}_input": total("1", inputs[group], name) for name in ("gm", "gds")}
            figures.update({f"{name}_load": total("0", loads[group], name) for name in OP_NAMES})
        groups[group] = {**figures, "units": units}
    return groups


def parameters(folder, header, netlist, vicm=0.9):
    """Simulate every block at the corner that HEADER sets, and gather the model's parameters."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    netlist_text = Path(netlist).read_text()
    cells = subckts(netlist_text)
    for stage in STAGES:
        if stage.cell not in cells:
            raise ModelError(f"{netlist}: no cell {stage.cell}")

    title = "Model block: {}"
    first = simulate(folder, "front_dc", title.format("input buffer at its operating point"),
                     front_deck(1.65, vicm, dc_only=True), header, netlist)
    result = {}
    input_cm = need(first, "buffer_cm", "front_dc")
    for stage in STAGES:
        inputs, loads = gain_groups(cells[stage.cell], stage.tails, stage.load_gates)
        devices = [device for group in (*inputs.values(), *loads.values()) for device in group]
        found = simulate(folder, stage.short, title.format(stage.cell), stage_deck(stage, input_cm, devices,
                         LOADS[stage.cell]), header, netlist)
        result[stage.short] = {
            "input_cm_v": input_cm,
            "tail_v": need(found, "tail.1", stage.short),
            "output_cm_v": need(found, "output_cm.1", stage.short),
            "groups": stage_parameters(stage, found, inputs, loads),
            "noise_v_rthz": need(found, "noise", stage.short),
        }
        input_cm = need(found, "output_cm.1", stage.short)

    found = simulate(folder, "output", title.format("pga_output_buffer"), output_deck(input_cm), header, netlist)
    result["output"] = {
        "input_cm_v": input_cm,
        "gain": [need(found, "gain.re", "output"), need(found, "gain.im", "output")],
        "noise_v_rthz": need(found, "noise", "output"),
    }
    sense_cm = need(found, "output_cm", "output")

    found = simulate(folder, "front", title.format("input buffer and offset loop"), front_deck(sense_cm, vicm),
                     header, netlist)
    result["front"] = {
        "sense_cm_v": sense_cm,
        "gain": [need(found, "gain.re", "front"), need(found, "gain.im", "front")],
        "loop_g4_high": [need(found, "loop_re_g4_1", "front"), need(found, "loop_im_g4_1", "front")],
        "loop_g4_low": [need(found, "loop_re_g4_0", "front"), need(found, "loop_im_g4_0", "front")],
        "noise_v_rthz": need(found, "noise", "front"),
    }
    return result
