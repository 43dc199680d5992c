"""The channel's analog path: TX or injection charge, the integrator, the ladder and comparators."""

from . import charge, decision, integrator
from .charge import FEMTO


class Channel:
    """One channel at the corner of its parameters, healthy or with a planted failure."""

    def __init__(self, params, *, rx_inject_open=False, rxd_inject_open=False, stuck_h=None, stuck_l=None,
                 tx_a_fault=None, tx_b_fault=None):
        for name, value in (("stuck_h", stuck_h), ("stuck_l", stuck_l)):
            if value not in (None, 0, 1):
                raise ValueError(f"{name} must be None, 0 or 1")
        for name, value in (("tx_a_fault", tx_a_fault), ("tx_b_fault", tx_b_fault)):
            if value not in charge.TX_FAULTS:
                raise ValueError(f"{name} must be one of {charge.TX_FAULTS}")
        self.params = params
        self.rx_inject_open = rx_inject_open
        self.rxd_inject_open = rxd_inject_open
        self.stuck_h = stuck_h
        self.stuck_l = stuck_l
        self.tx_a_fault = tx_a_fault
        self.tx_b_fault = tx_b_fault

    def output(self, c_a_ff, c_b_ff, *, integrations, polarity, tx_en=True, inj_rx=False, inj_rxd=False,
               cp_ff=121.0, offset_ff=0.0, cd_ff=121.0):
        """Differential output (V) after the given number of integrating clocks.

        offset_ff is the channel's untrimmed offset at these lines, as a zero-difference read
        measures it; the output at zero difference is N VDD offset_ff / Cint.
        """
        if polarity not in (0, 1):
            raise ValueError("polarity is 0 or 1")
        p = self.params
        c_a, c_b = c_a_ff * FEMTO, c_b_ff * FEMTO
        c_inject_rx = 0.0 if self.rx_inject_open else p.c_inject
        c_inject_rxd = 0.0 if self.rxd_inject_open else p.c_inject

        step_a = charge.row_step("a", p.vdd, polarity, tx_en, self.tx_a_fault)
        step_b = charge.row_step("b", p.vdd, polarity, tx_en, self.tx_b_fault)

        # the plates take their timing from the TX pins, so a TX fault moves them too
        q_rx = charge.tx_charge(c_a, c_b, step_a, step_b)
        q_rx += charge.inject_charge(p.c_inject, p.v_inject, step_a, p.vdd, inj_rx, not self.rx_inject_open)
        q_rxd = charge.inject_charge(p.c_inject, p.v_inject, -step_b, p.vdd, inj_rxd, not self.rxd_inject_open)
        c_line = charge.line_capacitance(cp_ff * FEMTO, c_a, c_b, c_inject_rx, p.c_rx_switch)
        c_dummy = charge.line_capacitance(cd_ff * FEMTO, 0.0, 0.0, c_inject_rxd, p.c_rx_switch)

        # untrimmed offset, referred as the offset rows refer it: N VDD / Cint of the drawn MIM
        signal = integrator.integrate(q_rx, q_rxd, c_line, c_dummy, p, integrations)
        offset = integrations * p.vdd * offset_ff * FEMTO / p.c_int
        return integrator.saturate(signal + offset, p)

    def read(self, c_a_ff, c_b_ff, *, integrations, tap, polarity, tx_en=True, inj_rx=False, inj_rxd=False,
             cp_ff=121.0, offset_ff=0.0, cd_ff=121.0):
        """(qh, ql) at the decision clock, against the threshold of ladder tap `tap`."""
        vd = self.output(c_a_ff, c_b_ff, integrations=integrations, polarity=polarity, tx_en=tx_en,
                         inj_rx=inj_rx, inj_rxd=inj_rxd, cp_ff=cp_ff, offset_ff=offset_ff, cd_ff=cd_ff)
        qh, ql = decision.comparators(vd, self.params.threshold(tap), self.params.offset_high,
                                      self.params.offset_low)
        if self.stuck_h is not None:
            qh = self.stuck_h
        if self.stuck_l is not None:
            ql = self.stuck_l
        return qh, ql

    def double_read(self, c_a_ff, c_b_ff, *, integrations=8, tap=8, offset_ff=0.0, **options):
        """(code, err, code1, code2) of both reads, read 2 with the polarity reversed."""
        codes = []
        for polarity in (0, 1):
            qh, ql = self.read(c_a_ff, c_b_ff, integrations=integrations, tap=tap, polarity=polarity,
                               offset_ff=offset_ff, **options)
            codes.append(decision.raw_code(qh, ql))
        code, err = decision.decide(*codes)
        return code, err, codes[0], codes[1]
