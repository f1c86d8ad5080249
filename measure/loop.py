"""Loop gain, phase margin and output capacitance.

The loop gain is measured with Tian's two-injection method (M. Tian,
V. Visvanathan, J. Hantgan and K. Kundert, "Striving for small-signal
stability", IEEE Circuits and Devices Magazine, vol. 17, no. 1, 2001). The
loop is broken in the gate line, between the error amplifier's GATE output and
the pass device's gate, because the replica in stage 2 closes a second loop
from VSSR to the gate that a break at the sensing input would leave closed. The
copy of the replica senses the gate on the pass device's side of the break, so
every loop through VSSR passes the probe. The operating point is that of the
closed loop. A current source injects into the amplifier's side of the probe,
and the bench must contain exactly these two lines:

    vprobe gate pass_gate dc 0 ac 1
    iinj 0 gate dc 0 ac 0

ngspice drives the current of iinj from its first node through the source into
its second, so iinj pushes current into gate. vx is v(gate), the node at the
positive terminal of vprobe where the current is injected. ip is i(vprobe),
which ngspice counts positive from gate through the probe into pass_gate.

The bench first prints VDD - VSSR at its operating point as output_v into
loop_op.txt, and the measurement fails outside the regulating range, because
some corners reach their operating point through ngspice's transient
fallback, and a point off regulation would still give a phase margin.

The output capacitance is measured in the same bench on a second instance of
the output capacitor, connected from node cref to ground and driven by

    vcap cref 0 dc 0 ac 1

The control section runs the voltage injection first and then moves the AC
stimulus to the current source with alter. The sweep starts at 1 Hz, where the
loop gain is taken as its DC value, and must pass 1 MHz and the unity-gain
frequency:

    set wr_singlescale
    set wr_vecnames
    ac dec 20 1 10g
    let vx = v(gate)
    let ip = i(vprobe)
    let icap = i(vcap)
    wrdata loop_v.dat vx ip icap
    alter vprobe acmag = 0
    alter iinj acmag = 1
    ac dec 20 1 10g
    let vx = v(gate)
    let ip = i(vprobe)
    wrdata loop_i.dat vx ip

With vx1 and ip1 from the voltage-injection run and vx2 and ip2 from the
current-injection run, the loop gain is

    s = 2 (ip1 vx2 - vx1 ip2) + vx1 + ip2
    T = s / (1 - s)

or equivalently T = -1 / (1 - 1/s). It is real and positive at low frequency
for negative feedback. tests/cases/loop_linear.cir checks these lines and the
formula on a loop of ideal elements.
"""

import math
import os

import numpy as np

from measure.ac import at_frequency, tian_loop_gain, unity_crossing
from measure.waveforms import REGULATION, MeasureError, read_operating_point, read_table, report

CAP_FREQUENCY = 1e6


def measure(folder, window=REGULATION):
    # Check that the run regulates before reading its loop
    point = read_operating_point(os.path.join(folder, "loop_op.txt"), ["output_v"], window)

    freq, voltage_run = read_table(os.path.join(folder, "loop_v.dat"), "frequency",
                                   complex=["vx", "ip", "icap"])
    freq_current, current_run = read_table(os.path.join(folder, "loop_i.dat"), "frequency",
                                           complex=["vx", "ip"])
    if len(freq) != len(freq_current) or not np.allclose(freq, freq_current, rtol=1e-7, atol=0):
        raise MeasureError("loop_v.dat and loop_i.dat do not share their frequency points")

    # Combine the two runs
    gain = tian_loop_gain(voltage_run["vx"], voltage_run["ip"],
                          current_run["vx"], current_run["ip"])
    ugb, phase_margin = unity_crossing(freq, gain)

    # Take the capacitance from the copy driven with 1 V
    capacitance = at_frequency(freq, np.abs(voltage_run["icap"].imag) / (2 * math.pi * freq),
                               CAP_FREQUENCY, "loop_v.dat icap")
    if capacitance <= 0:
        raise MeasureError("loop_v.dat: icap carries no capacitive current at 1 MHz")

    return {
        "output_v": point["output_v"],
        "phase_margin_deg": phase_margin,
        "ugb_mhz": ugb / 1e6,
        "dc_loop_gain_db": float(20 * np.log10(np.abs(gain[0]))),
        "cout_pf": capacitance * 1e12,
        "cout_ugb_mfs": capacitance * ugb * 1e3,
    }


if __name__ == "__main__":
    report("loop", measure)
