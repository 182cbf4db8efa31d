# =============================================================================
# injector.py  Core start-up and injector current, found by its nets
# =============================================================================
#
# The extracted core numbers its devices afresh, so the injector is found in
# the netlist by the nets of XMSI, and its current is read from that device
# on the schematic and on the extracted core alike.

import sys

from .powerup import Corner, simulate
from .probes import netlist_name
from .power import peak_magnitude
from .settle import power_up_time
from .waveform import MeasurementError, read_wrdata, report, value_at

RECORD = 400e-6

# the power_up limit; the core must have settled by then
RELEASED_FROM = 200e-6

DECK = """
* Supply ramped over 10 us, as in the start-up bench
vdd supply 0 pwl(0 0 10u {{vdd}})
rsupply supply vdda 10

* OTA bias input stand-in on the diverted share
xmload ibias ibias vdda vdda sg13_lv_pmos w=2u l=4u
xdut vdda 0 vbe dvbe vbp vcp ibias ptat_core

.control
save @q.xdut.xqb.qnpn13g2[ic] {probe} vbe dvbe

* steps above 0.1 us stall the solver where the loop snaps on
tran 0.1u {stop:g} uic

* wrdata drops device probes without a word, so each is a named vector first
let iptat = @q.xdut.xqb.qnpn13g2[ic]
let inject = {probe}
wrdata startup_mismatch.dat iptat inject v(vbe) v(dvbe)
.endc
"""


def probe(instance):
    """ngspice path of the kit PMOS inside an instance of the core under test."""
    return f"@n.xdut.{instance}.nsg13_lv_pmos[ids]"


def figures(time, current, inject, vbe, dvbe):
    settle = power_up_time(time, current, vbe)
    return [("settle_us", settle * 1e6),
            ("injector_na", peak_magnitude(time, inject, RELEASED_FROM, time[-1]) * 1e9),
            ("vbe_mv", value_at(time, vbe, time[-1]) * 1e3),
            ("dvbe_mv", value_at(time, dvbe, time[-1]) * 1e3)]


def run():
    corner = Corner()
    name = netlist_name(corner.netlist.read_text(), "ptat_core", "xmsi")
    simulate(corner, "startup_mismatch", DECK.format(probe=probe(name), stop=RECORD))
    time, columns = read_wrdata(corner.folder / "startup_mismatch.dat", ["current", "inject", "vbe", "dvbe"])
    if time[-1] < RECORD * 0.999:
        raise MeasurementError(f"the record ends at {time[-1]:g} s, before {RECORD:g} s")
    return figures(time, *columns.values())


def main():
    return report(run, ["settle_us", "injector_na", "vbe_mv", "dvbe_mv"])


if __name__ == "__main__":
    sys.exit(main())
