# ----------------------------------------------------------------------------
# kits.py    Process kit descriptions used by netlists and layouts
# ----------------------------------------------------------------------------

from dataclasses import dataclass


class KitError(ValueError):
    pass


@dataclass(frozen=True)
class Kit:
    name: str
    nmos: str
    pmos: str
    vdd: float
    grid_um: float
    fine_grid_um: float
    fine_below_um: float
    finger_keyword: str
    length_unit: str
    diffusion_um: float

    def on_grid(self, width_um):
        step = self.fine_grid_um if width_um < self.fine_below_um else self.grid_um
        return abs(width_um / step - round(width_um / step)) < 1e-6

    @property
    def vcm(self):
        return self.vdd / 2


KITS = {
    "sky130": Kit(
        name="sky130",
        nmos="sky130_fd_pr__nfet_01v8",
        pmos="sky130_fd_pr__pfet_01v8",
        vdd=1.8,
        grid_um=0.005,
        fine_grid_um=0.005,
        fine_below_um=0.0,
        finger_keyword="nf",
        length_unit="",
        diffusion_um=0.29,
    ),
}


def kit(name):
    try:
        return KITS[name]
    except KeyError:
        known = ", ".join(sorted(KITS))
        raise KitError(f"unknown kit '{name}': kowla knows {known}") from None
