import re

from bolvod import kit


def single_devices(device, section, temp, biases, quantities, workdir):
    """Figures of lone one-finger devices, one at each bias, from one ngspice operating point.

    A bias is a dict of l, vgs, vds and vsb, voltages as magnitudes in the device's own sense.
    """
    part = kit.device(device)
    sign = part.polarity
    lines = [f"* operating point of lone {part.model}", f".lib {kit.library()} {section}", f".temp {temp:g}"]
    for index, bias in enumerate(biases):
        lines += [
            f"vg{index} g{index} 0 {sign * bias['vgs']:.6f}",
            f"vd{index} d{index} 0 {sign * bias['vds']:.6f}",
            f"vb{index} b{index} 0 {-sign * bias['vsb']:.6f}",
            f"x{index} d{index} g{index} 0 b{index} {part.model} w={part.finger_width:g} l={bias['l']:.4f} nf=1",
        ]
    lines += [".control", "op"]
    lines += [f"print @m.x{index}.m{part.model}[{quantity}]" for index in range(len(biases)) for quantity in quantities]
    lines += [".endc", ".end"]
    output = kit.run_ngspice("\n".join(lines) + "\n", workdir)
    found = {}
    for match in re.finditer(r"^@m\.x(\d+)\.\S+\[(\w+)\] = (\S+)", output, re.M):
        found.setdefault(int(match.group(1)), {})[match.group(2)] = float(match.group(3))
    if sorted(found) != list(range(len(biases))) or any(len(values) != len(quantities) for values in found.values()):
        raise kit.KitError(f"the operating point in {workdir} lacks figures")
    return [found[index] for index in range(len(biases))]
