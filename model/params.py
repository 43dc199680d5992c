"""Model parameters at one corner, each from a block simulation or a netlist's capacitors."""

from dataclasses import dataclass, field

from . import ladder


@dataclass(frozen=True)
class Params:
    corner: str
    vdd: float                      # V, the corner's supply
    temperature: float              # C
    c_int: float                    # F, Cint as the schematic draws it
    c_int_layout: float             # F, what the layout adds beside each Cint (edge and wiring)
    c_summing: float                # F, summing node to its other nets, lines excluded
    c_inject: float                 # F, injection capacitor
    v_inject: float                 # V, injection step between the ladder's levels
    c_rx_switch: float              # F, the core's own wiring on the RX and dummy lines
    gain_phi2: float                # output over summing-node difference when phi2 ends
    gain_settled: float             # the same, settled
    icm_residual: float             # V/C, summing nodes' mean against common-mode charge per side
    swing_high: float               # V, highest differential output
    swing_low: float                # V, lowest differential output
    thresholds: tuple               # V, thp - thn for taps 1 to 16
    offset_high: float = 0.0        # V, comparator H's trip point above its threshold
    offset_low: float = 0.0         # V, comparator L's trip point beyond its threshold
    noise: dict = field(default=None, compare=False)   # V rms of the sampled configurations
    sources: dict = field(default=None, compare=False)  # figure name and the run that gave it

    @property
    def c_feedback(self):
        return self.c_int + self.c_int_layout

    def threshold(self, tap):
        return ladder.threshold(self.thresholds, tap)

    def tap_error(self, tap=8):
        return ladder.tap_error(self.thresholds, tap, self.vdd)
