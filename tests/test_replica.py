import re
import subprocess
import tempfile
import unittest
from pathlib import Path

import numpy as np

from power.replica import COLUMNS, LSB, ReplicaError, disturbance, read_waves

ROOT = Path(__file__).resolve().parent.parent
NETWORK = ROOT / "benches" / "network.sp"
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)", re.M)
CURRENT = 24e-6
INSTANTS = (24e-6, 27e-6, 42e-6, 45e-6)

# A stand-in for the macro: the excitation into FS, reversed into FR at 29 us, the other force
# pin grounded through the low-side switch, the multiplexer's mapping onto INP and INN, and
# currents of the ADC at the sense pins, with a charge drawn from the slow pin of each new pair.
DECK = """Sense network with the ADC's currents, and the same network without them
.include {network}
.subckt stand_in FS FR SSP SSN SRP SRN
Vtrack track 0 pwl(0 1.2 24u 1.2 24.01u 0 25u 0 25.01u 1.2 27u 1.2 27.01u 0 28u 0 28.01u 1.2
+ 42u 1.2 42.01u 0 43u 0 43.01u 1.2 45u 1.2 45.01u 0 46u 0)
Vphase phase 0 pwl(0 0 29u 0 29.01u 1.2)
Vselect select 0 pwl(0 0 25u 0 25.01u 1.2 43u 1.2 43.01u 0)
Iexcitation_s 0 FS pwl(0 0 1u {current} 29u {current} 29.01u 0)
Iexcitation_r 0 FR pwl(0 0 29u 0 29.01u {current})
Blow_s FS 0 i = v(phase) > 0.6 ? v(FS)/375 : 0
Blow_r FR 0 i = v(phase) > 0.6 ? 0 : v(FR)/375
Binp inp 0 v = v(select) > 0.6 ? v(SRN) : v(SSP)
Binn inn 0 v = v(select) > 0.6 ? v(SRP) : v(SSN)
Ipin_srn 0 SRN 15n
Ipin_ssp SSP 0 3n
Ipin_srp SRP 0 pwl(0 4.8n 25u 4.8n 25.01u 1.5u 25.5u 1.5u 25.51u 4.8n)
Ipin_ssn SSN 0 pwl(0 0.7n 43u 0.7n 43.01u 1.5u 43.5u 1.5u 43.51u 0.7n)
.ends stand_in
Xdut fs_macro fr_macro ssp ssn srp srn stand_in
Vforce_s fs_macro fs 0
Vforce_r fr_macro fr 0
Xnetwork fs fr ssp ssn srp srn 0 sensor_network rs=5k rref=10k
Xclean fs_clean fr_clean ssp_clean ssn_clean srp_clean srn_clean 0 sensor_network rs=5k rref=10k
Iclean_s 0 fs_clean pwl(0 0 1u {current} 29u {current} 29.01u 0)
Iclean_r 0 fr_clean pwl(0 0 29u 0 29.01u {current})
Bclean_s fs_clean 0 i = v(xdut.phase) > 0.6 ? v(fs_clean)/375 : 0
Bclean_r fr_clean 0 i = v(xdut.phase) > 0.6 ? 0 : v(fr_clean)/375
.options reltol=1e-5
.control
tran 10n 46u 0 10n uic
let sensor = v(ssp) - v(ssn) - v(ssp_clean) + v(ssn_clean)
let reference = v(srn) - v(srp) - v(srn_clean) + v(srp_clean)
meas tran clean_sa find sensor at=24.005u
meas tran clean_ra find reference at=27.005u
meas tran clean_rb find reference at=42.005u
meas tran clean_sb find sensor at=45.005u
set wr_singlescale
set wr_vecnames
wrdata pair_waves.txt v(xdut.track) v(xdut.phase) i(vforce_s) i(vforce_r) v(fs) v(fr) v(xdut.inp) v(xdut.inn) v(ssp) v(ssn) v(srp) v(srn)
.endc
.end
"""


def network_run(folder):
    """The stand-in's waveforms and the residues of the network against its clean copy."""
    deck = DECK.replace("{network}", str(NETWORK)).replace("{current}", f"{CURRENT:g}")
    (folder / "run.sp").write_text(deck)
    log = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                         text=True).stdout
    clean = {name[len("clean_"):]: float(value) for name, value in FIGURE.findall(log)
             if name.startswith("clean_")}
    if len(clean) != 4:
        raise ValueError(f"ngspice printed the clean residues {sorted(clean)}")
    return read_waves(folder / "pair_waves.txt"), clean


def settled_waves(offsets):
    """Waveforms of a measurement settled in phase A, whose pairs read the DC voltages of the
    network plus OFFSETS (volts, in the order SA, RA, RB, SB) at the sample instants."""
    time = np.linspace(0, 400e-6, 40001)
    falls = (300e-6, 320e-6, 340e-6, 360e-6)
    track = np.where(np.any([(time >= t) & (time < t + 5e-6) for t in falls], axis=0), 0, 1.2)
    sensor = CURRENT * 5e3
    reference = -CURRENT * 10e3
    difference = np.full_like(time, sensor)
    for (start, offset, value) in zip(falls, offsets, (sensor, reference, reference, sensor)):
        difference[(time >= start - 4e-6) & (time < start + 5e-6)] = value + offset
    # Phase B follows the last sample, so that both low sides return the excitation.
    phase_b = time >= 380e-6
    waves = {name: np.zeros_like(time) for name in COLUMNS}
    waves.update({"time": time, "v(xdut.track)": track, "v(xdut.phase)": np.where(phase_b, 1.2, 0),
                  "i(vforce_s)": np.where(phase_b, -CURRENT, CURRENT),
                  "i(vforce_r)": np.where(phase_b, CURRENT, -CURRENT),
                  "v(fs)": np.where(phase_b, CURRENT * 300, 0.5),
                  "v(fr)": np.where(phase_b, 0.5, CURRENT * 300),
                  "v(xdut.inp)": difference, "v(ssp)": difference})
    return waves


def write_waves(waves, path):
    """WAVES as the readings write them, one column a vector under its name."""
    rows = np.column_stack([waves[name] for name in COLUMNS])
    lines = [" ".join(COLUMNS)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


class Replica(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        with tempfile.TemporaryDirectory() as folder:
            cls.waves, cls.clean = network_run(Path(folder))

    def test_against_the_clean_network(self):
        # The charges drawn from SRP and SSN recover through the whole network for microseconds,
        # which a replica driven by copies of both force currents missed.
        figures = disturbance(self.waves, 5e3, 10e3)
        for name in ("sa", "ra", "rb", "sb"):
            self.assertAlmostEqual(figures[f"disturbance_{name}_mv"], 1e3 * self.clean[name],
                                   delta=3e-3)
            self.assertAlmostEqual(figures[f"pin_disturbance_{name}_mv"], 1e3 * self.clean[name],
                                   delta=3e-3)
        self.assertGreater(figures["disturbance_ra_mv"], 0.2)
        self.assertGreater(figures["disturbance_sb_mv"], 0.2)

    def test_known_offsets(self):
        figures = disturbance(settled_waves((50e-6, -30e-6, 20e-6, -10e-6)), 5e3, 10e3)
        self.assertAlmostEqual(figures["disturbance_sa_mv"], 0.05, delta=1e-4)
        self.assertAlmostEqual(figures["disturbance_ra_mv"], -0.03, delta=1e-4)
        self.assertAlmostEqual(figures["disturbance_rb_mv"], 0.02, delta=1e-4)
        self.assertAlmostEqual(figures["disturbance_sb_mv"], -0.01, delta=1e-4)
        self.assertAlmostEqual(figures["disturbance_lsb"], 50e-6 / LSB, delta=1e-3)

    def test_largest_in_either_order(self):
        first = disturbance(settled_waves((40e-6, -80e-6, 0, 0)), 5e3, 10e3)
        second = disturbance(settled_waves((-80e-6, 40e-6, 0, 0)), 5e3, 10e3)
        self.assertAlmostEqual(first["disturbance_lsb"], 80e-6 / LSB, delta=1e-3)
        self.assertAlmostEqual(second["disturbance_lsb"], 80e-6 / LSB, delta=1e-3)

    def test_missing_or_garbled_waves_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "pair_waves.txt"
            with self.assertRaises(ReplicaError):
                read_waves(path)
            rows = "\n".join(" ".join(f"{k * 1e-9 + j:g}" for j in range(len(COLUMNS)))
                             for k in range(3))
            path.write_text(" ".join(COLUMNS[:-1]) + "\n" + rows + "\n")
            with self.assertRaises(ReplicaError):
                read_waves(path)
            path.write_text(" ".join(COLUMNS) + "\n" + rows.replace("2", "x") + "\n")
            with self.assertRaises(ReplicaError):
                read_waves(path)

    def test_written_and_read_back(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "pair_waves.txt"
            write_waves(settled_waves((50e-6, 0, 0, 0)), path)
            figures = disturbance(read_waves(path), 5e3, 10e3)
        self.assertAlmostEqual(figures["disturbance_sa_mv"], 0.05, delta=1e-4)

    def test_open_sensor_takes_the_other_low_side(self):
        waves = settled_waves((50e-6, 0, 0, 0))
        phase_b = waves["v(xdut.phase)"] > 0.6
        waves["i(vforce_s)"][phase_b] = 0
        figures = disturbance(waves, 5e3, 10e3)
        self.assertAlmostEqual(figures["disturbance_sa_mv"], 0.05, delta=1e-4)

    def test_no_returned_excitation_fails(self):
        waves = settled_waves((0, 0, 0, 0))
        waves["i(vforce_r)"][:] = 0
        phase_b = waves["v(xdut.phase)"] > 0.6
        waves["i(vforce_s)"][phase_b] = 0
        with self.assertRaises(ReplicaError):
            disturbance(waves, 5e3, 10e3)

    def test_missing_sample_fails(self):
        waves = settled_waves((0, 0, 0, 0))
        waves["v(xdut.track)"][waves["time"] > 350e-6] = 1.2
        with self.assertRaises(ReplicaError):
            disturbance(waves, 5e3, 10e3)


if __name__ == "__main__":
    unittest.main()
