"""Clock and phase lengths of the sequencer, as rtl/leoslope_seq.sv sets them, and the bench levels that the edge timing reads."""

PERIOD = 250e-9
RESET_CLOCKS = 16
SHORT_CLOCKS = 128
LONG_CLOCKS = 2048
SHORT_TIMEOUT = 160
LONG_TIMEOUT = 300

# synchroniser and the registered end of discharge
LATENCY_CLOCKS = 3

IREF = 1e-6
VTH = 0.70


def integrate_clocks(long):
    return LONG_CLOCKS if long else SHORT_CLOCKS


def timeout_clocks(long):
    return LONG_TIMEOUT if long else SHORT_TIMEOUT
