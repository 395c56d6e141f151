import pathlib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot

LENGTHS = (0.5, 1.0, 2.0, 4.0, 10.0)


def chart(table, out, vds=1.2, vsb=0.0):
    """gm/ID against ID/W, gm/gds and fT, one curve a length, at one VDS and VSB."""
    figure, (left, middle, right) = pyplot.subplots(1, 3, figsize=(15, 4.5))
    for length in LENGTHS:
        label = f"L = {length:g} um"
        # deep weak inversion is left out, where gm/ID of the 5 V NMOS has a hump
        gate = table.axes["vgs"]
        gate = gate[table.look_up("ID_W", length, vds, vsb, vgs=gate) >= 1e-9]
        gm_id = table.look_up("GM_ID", length, vds, vsb, vgs=gate)
        left.semilogx(table.look_up("ID_W", length, vds, vsb, vgs=gate), gm_id, label=label)
        middle.plot(gm_id, table.look_up("GM_GDS", length, vds, vsb, vgs=gate), label=label)
        right.semilogy(gm_id, table.look_up("FT", length, vds, vsb, vgs=gate), label=label)
    left.set(xlabel="ID/W (A/um)", ylabel="gm/ID (1/V)")
    middle.set(xlabel="gm/ID (1/V)", ylabel="gm/gds")
    right.set(xlabel="gm/ID (1/V)", ylabel="fT (Hz)")
    for axes in (left, middle, right):
        axes.grid(True, which="both", alpha=0.3)
    left.legend()
    figure.suptitle(f"{table.device} at {table.corner}, {table.header['temp']:g} C, VDS {vds:g} V, VSB {vsb:g} V")
    figure.tight_layout()
    path = pathlib.Path(out) / f"{table.device}-{table.corner}.png"
    figure.savefig(path, dpi=110)
    pyplot.close(figure)
    return path
