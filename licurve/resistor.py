from dataclasses import dataclass

import numpy as np

# KIT CONSTANTS
# Typed in from subckt sky130_fd_pr__res_high_po in
# libs.tech/combined/continuous/models_resistors.spice so that nothing reads the kit at run time.
HEAD_SHEET_OHM = 345.8312  # rhead_ps, head resistance is rhead_ps / (weff + 0.1558)
HEAD_WIDTH_ADD_UM = 0.1558
BODY_WIDTH_DELTA_UM = -0.001  # rbody_dw with sw_polycd at zero
NARROW_WIDTH_UM = 0.69  # below this, weff loses 0.0672 um per um of width short of it
NARROW_WIDTH_SLOPE = 0.0672
BODY_LENGTH_ADD_UM = 0.247  # leff = l + 0.247
BODY_SHEET_OHM = 325.0  # sw_sky130_fd_pr__res_high_po_rs of parameters_res_nom.spice
BODY_TC1 = 0.514e-3  # tc1sky130_fd_pr__res_generic_pobody, per K
BODY_TC2 = 0.122e-5  # tc2sky130_fd_pr__res_generic_pobody, per K^2
BODY_TNOM_K = 303.15  # tnom = 30 of rbody_model

ZERO_C_K = 273.15
ROOM_K = 300.15


@dataclass(frozen=True)
class ResistorUnit:
    width_um: float
    length_um: float
    tc1: float = BODY_TC1
    tc2: float = BODY_TC2

    @property
    def effective_width_um(self):
        return (self.width_um + BODY_WIDTH_DELTA_UM
                - NARROW_WIDTH_SLOPE * max(NARROW_WIDTH_UM - self.width_um, 0.0))

    def head_ohm(self):
        return HEAD_SHEET_OHM / (self.effective_width_um + HEAD_WIDTH_ADD_UM)

    def body_ohm(self, temp_k):
        delta = np.asarray(temp_k, dtype=float) - BODY_TNOM_K
        nominal = BODY_SHEET_OHM * (self.length_um + BODY_LENGTH_ADD_UM) / self.effective_width_um
        return nominal * (1.0 + self.tc1 * delta + self.tc2 * delta**2)

    def ohm(self, temp_k):
        return self.head_ohm() + self.body_ohm(temp_k)

    def ratio(self, temp_k, reference_k=ROOM_K):
        return self.ohm(temp_k) / self.ohm(reference_k)


# R1, R_D and the trim ladder use the short unit, R2A and R2B the long one.
SHORT_UNIT = ResistorUnit(width_um=2.85, length_um=1.6)
LONG_UNIT = ResistorUnit(width_um=0.35, length_um=50.0)


@dataclass(frozen=True)
class ResistorString:
    parts: tuple  # (unit, count) pairs in series

    def ohm(self, temp_k):
        return sum(count * unit.ohm(temp_k) for unit, count in self.parts)

    def ratio(self, temp_k, reference_k=ROOM_K):
        return self.ohm(temp_k) / self.ohm(reference_k)


def string_of(unit, count, tail=None):
    parts = [(unit, count)]
    if tail is not None:
        parts.append((tail, 1))
    return ResistorString(tuple(parts))
