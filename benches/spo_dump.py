#!/usr/bin/env python3
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from bsc import measure, spice  # noqa: E402
import spo  # noqa: E402

CODE = 63
VOLTS = 0.85
SHIFT = 3e-3
# The dump amplifier's offset is moved by the same threshold shift on the inp device of each of its pairs.
SCHEMATIC_DEVICES = ("xcp.xdumpamp.xmn1.msky130_fd_pr__nfet_01v8_lvt", "xcp.xdumpamp.xmp1.msky130_fd_pr__pfet_01v8_lvt")
# In the extraction the same devices are found by their nets: gate on the dump node, source on a tail
PAIRS = (("sky130_fd_pr__nfet_01v8_lvt", "xdumpamp_tail_n"), ("sky130_fd_pr__pfet_01v8_lvt", "xdumpamp_tail_p"))


def netlist_text(path):
    text = Path(path).read_text()
    for included in re.findall(r"^\.include\s+(\S+)", text, flags=re.M):
        text += "\n" + netlist_text(included)
    return text


def pair_devices(netlist):
    """The dump amplifier's two inp devices: by name in the schematic, by their nets in an extraction."""
    text = netlist_text(netlist)
    if re.search(r"^xdumpamp\s", text, flags=re.M | re.I):
        return SCHEMATIC_DEVICES
    devices = []
    for model, tail in PAIRS:
        names = [words[0].lower() for words in (line.split() for line in text.splitlines())
                 if len(words) > 5 and words[5] == model and words[2] == "dump" and tail in (words[1], words[3])]
        if len(names) != 1:
            raise measure.MeasureError(f"{len(names)} {model} devices with their gate on dump and a side on {tail}")
        devices.append(f"xcp.{names[0]}.m{model}")
    return tuple(devices)


def shifted(deck, shift, name, devices):
    """The spo deck with the dump amplifier shifted before its transient, and the dump node's error printed."""
    alters = [f"alter @m.{device}[delvto]={shift:g}" for device in devices]
    probe = ["op", f"print v(xcp.dump)-v(vctrl)"]
    control = deck.index(".control\n") + len(".control\n")
    body = deck[control:].replace(f"{spo.case_name(CODE, VOLTS)}.txt", f"{name}.txt")
    lines = [line + " v(xcp.dump) v(vctrl)" if line.startswith("save ") else line for line in body.split("\n")]
    first_alter = next(number for number, line in enumerate(lines) if line.startswith("alter vcode"))
    lines[first_alter:first_alter] = alters + probe
    return deck[:control] + "\n".join(lines)


def main():
    setting = spice.setting(spo.BLOCKS, description="static phase offset against the dump node's error")
    base = spo.deck(setting, "bsc_pfd, bsc_cp and bsc_lf: zero-charge phase with the dump node moved", spo.SETTLE_CYCLES,
                    spo.PHASES, [(CODE, VOLTS)], probes=("v(up)", "v(dn)"))
    devices = pair_devices(setting.netlist)
    offsets, errors = {}, {}
    for name, shift in (("dump_zero", 0.0), ("dump_plus", SHIFT), ("dump_minus", -SHIFT)):
        log = spice.run(shifted(base, shift, name, devices), setting.folder, name, minutes=20)
        errors[name] = spice.measures(log, ["v(xcp.dump)-v(vctrl)"])["v(xcp.dump)-v(vctrl)"]
        (setting.folder / f"{spo.case_name(CODE, VOLTS)}.txt").write_bytes((setting.folder / f"{name}.txt").read_bytes())
        offsets[name] = spo.case_figures(setting, CODE, VOLTS)[0]

    for name in offsets:
        print(f"{name}_error_mv = {errors[name] * 1e3:.3f}")
        print(f"{name}_offset_ps = {offsets[name] * 1e12:.3f}")
    for name in ("dump_plus", "dump_minus"):
        if abs(errors[name] - errors["dump_zero"]) < SHIFT / 2:
            raise measure.MeasureError(f"{name}: the dump node moved {(errors[name] - errors['dump_zero']) * 1e3:.2f} mV, "
                                       f"not about {SHIFT * 1e3:.0f} mV")
    cost = max(abs(offsets[name] - offsets["dump_zero"]) for name in ("dump_plus", "dump_minus"))
    print(f"dump_cost_ps = {cost * 1e12:.3f}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")


if __name__ == "__main__":
    spice.bench_main(main, "spo_dump")
