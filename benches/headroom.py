# Headroom bench runner

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import devices  # noqa: E402
from model.simulate import Corner, SimulationError, run_ngspice  # noqa: E402

DECK = ROOT / "benches" / "headroom.sp"
LEVELS = [ROOT / "ip" / "puf_core.spice", ROOT / "ip" / "puf_bias.spice"]
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$")

NFET, PFET = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"
NFET_LVT, PFET_LVT = "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt"
OTA, MIRRORS = "xbias.xota.", "xbias.xmirrors."

# The selected pair, r4c0
PAIR_P = (NFET, "ref_p", ["xcore.xrows.r4c0_drain_p", "tail"])
PAIR_N = (NFET, "ref_n", ["xcore.xrows.r4c0_drain_n", "tail"])

# Bias devices that must run saturated, by the nets on their gate and channel
# Of each stacked unit the upper device is listed. The lower one runs in triode by design,
# as the source half of one long device.
BIAS_ROLES = {
    "resistor bias diode": (PFET_LVT, OTA + "bias", [OTA + "bias", "vdd"]),
    "OTA tail": (PFET_LVT, OTA + "bias", [OTA + "source", "vdd"]),
    "OTA reference input": (PFET_LVT, "vref", [OTA + "mirror", OTA + "source"]),
    "OTA feedback input": (PFET_LVT, "xbias.vr", ["xbias.out", OTA + "source"]),
    "OTA load diode": (NFET_LVT, OTA + "mirror", [OTA + "mirror", "0"]),
    "OTA load output": (NFET_LVT, OTA + "mirror", ["xbias.out", "0"]),
    "loop driver": (NFET_LVT, "xbias.out", [MIRRORS + "gate_p", "0"]),
    "mirror master": (PFET, MIRRORS + "gate_p", [MIRRORS + "gate_p", "vdd"]),
    "reference mirror": (PFET, MIRRORS + "gate_p", ["xbias.vr", "vdd"]),
    "tail reference mirror": (PFET, MIRRORS + "gate_p", [MIRRORS + "gate_t", "vdd"]),
    "common-mode feed": (PFET, MIRRORS + "gate_p", [MIRRORS + "cm", "vdd"]),
    "tail sink": (NFET, MIRRORS + "gate_t", ["tail", "0"]),
    "common-mode replica, upper": (NFET, MIRRORS + "cm", [MIRRORS + "cm"]),
    "tail diode units, upper": (NFET, MIRRORS + "gate_t", [MIRRORS + "gate_t"]),
    "DAC unit of weight 1, upper": (NFET, MIRRORS + "gate_t", [MIRRORS + "sink0"]),
    "DAC units of weight 2, upper": (NFET, MIRRORS + "gate_t", [MIRRORS + "sink1"]),
    "DAC units of weight 4, upper": (NFET, MIRRORS + "gate_t", [MIRRORS + "sink2"]),
}


def log(message):
    print(f"headroom: {message}", file=sys.stderr, flush=True)


def resolve(found, text):
    """Return the probe names of the pair and the bias devices, and each bias device's role."""
    names = {}
    for key, (model, gate, ends) in (("pair_p", PAIR_P), ("pair_n", PAIR_N)):
        paths = devices.find(found, model, gate, ends)
        if len(paths) != 1:
            raise SimulationError(f"{len(paths)} devices match {key} ({model}, gate {gate}, channel {ends})")
        names[key] = devices.probe(paths[0], model)

    roles = {}
    for role, (model, gate, ends) in BIAS_ROLES.items():
        paths = devices.find(found, model, gate, ends)
        if not paths:
            raise SimulationError(f"no device matches the {role} ({model}, gate {gate}, channel {ends})")
        log(f"{role}: {len(paths)} device{'s' if len(paths) > 1 else ''}")
        for path in paths:
            roles[devices.probe(path, model)] = role
    names["bias_devices"] = " ".join(roles)
    return names, roles


def deck_text(corner):
    """Return the headroom deck for this corner, with its devices named as the netlist names them."""
    text = DECK.read_text().replace("$ROOT", str(ROOT)).replace("{vdd}", f"{corner.vdd:g}")
    found = devices.bench_devices([corner.netlist] + LEVELS, text)
    names, roles = resolve(found, text)
    for key, value in names.items():
        text = text.replace("{" + key + "}", value)
    left = re.findall(r"\{\w+\}", text)
    if left:
        raise SimulationError(f"the deck keeps {', '.join(sorted(set(left)))} unfilled")
    header = f".include {corner.header}\n.include {corner.netlist}\n"
    title, _, body = text.partition("\n")
    return f"{title}\n{header}{body}", roles


def main():
    try:
        corner = Corner()
        log(f"corner {corner.name}, {corner.vdd:g} V, {corner.temp:g} C")
        text, roles = deck_text(corner)
        output = run_ngspice(corner.folder, "headroom", text)
    except (SimulationError, devices.DeviceError, OSError) as error:
        print(f"headroom: error: {error}", file=sys.stderr)
        sys.exit(1)

    # Name the device with the least margin by its role
    least = re.search(r"least saturation margin in the bias generator: (\S+)", output)
    if least:
        log(f"least saturation margin in the bias generator: {roles.get(least.group(1).lower(), least.group(1))}")
    for line in output.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            print(f"{match.group(1)} = {match.group(2)}")


if __name__ == "__main__":
    main()
