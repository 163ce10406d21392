import math

import numpy as np

from model.network import sensor_network

LSB = 0.6 / 1025
THRESHOLD = 0.6                # logic level of TRACK and PHASE in the waveforms
MINIMUM_RETURN = 1e-6          # A, a low side that carries the excitation
MAXIMUM_LOW_SIDE = 5e3         # Ohm
SAMPLES = ("sa", "ra", "rb", "sb")
COLUMNS = ("time", "v(xdut.track)", "v(xdut.phase)", "i(vforce_s)", "i(vforce_r)", "v(fs)",
           "v(fr)", "v(xdut.inp)", "v(xdut.inn)", "v(ssp)", "v(ssn)", "v(srp)", "v(srn)")


class ReplicaError(Exception):
    pass


def read_waves(path):
    """The columns of the readings' waveform file, checked by name, as arrays."""
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ReplicaError(f"no waveforms: {error}") from None
    if not lines or tuple(lines[0].split()) != COLUMNS:
        raise ReplicaError(f"{path.name} does not begin with the columns {' '.join(COLUMNS)}")
    try:
        rows = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise ReplicaError(f"{path.name} holds a value that is not a number") from None
    if rows.ndim != 2 or rows.shape[1] != len(COLUMNS) or len(rows) < 2:
        raise ReplicaError(f"{path.name} holds no table of {len(COLUMNS)} columns")
    if not np.all(np.isfinite(rows)) or np.any(np.diff(rows[:, 0]) <= 0):
        raise ReplicaError(f"{path.name} holds values that are not finite or times out of order")
    return dict(zip(COLUMNS, rows.T))


def matrices(rs, rref):
    """Conductance and capacitance matrices of the bench's sensor network, and its node index."""
    parts = sensor_network(rs, rref)
    nodes = sorted(({part[1] for part in parts} | {part[2] for part in parts}) - {"VSS", "0"})
    index = {node: k for k, node in enumerate(nodes)}
    conductance = np.zeros((len(nodes), len(nodes)))
    capacitance = np.zeros((len(nodes), len(nodes)))
    for kind, a, b, value in parts:
        matrix, entry = (conductance, 1 / value) if kind == "R" else (capacitance, value)
        for x, y, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
            if x in index and y in index:
                matrix[index[x], index[y]] += sign * entry
    return conductance, capacitance, index


def low_side(waves, pin, phase_b):
    """Resistance of the hbridge's low side at PIN, from the real pin's voltage and current
    while it returns the excitation (the median over that phase, in Ohm), or None where it
    never does, as at FS with an open sensor."""
    inside = (waves["v(xdut.phase)"] > THRESHOLD) == phase_b
    returned = -waves[f"i(vforce_{pin})"]
    carrying = inside & (returned > MINIMUM_RETURN)
    if not np.any(carrying):
        return None
    resistance = float(np.median(waves[f"v(f{pin})"][carrying] / returned[carrying]))
    if not 0 < resistance < MAXIMUM_LOW_SIDE:
        raise ReplicaError(f"the low side of {pin.upper()} reads {resistance:g} Ohm")
    return resistance


def low_sides(waves):
    """Resistances of the low sides at FR (phase A) and FS (phase B). The two switches are
    alike, so a pin that never returns the excitation takes the other's."""
    resistances = {"r": low_side(waves, "r", False), "s": low_side(waves, "s", True)}
    if all(value is None for value in resistances.values()):
        raise ReplicaError("neither force pin returns the excitation")
    return {pin: resistances["s" if pin == "r" else "r"] if value is None else value
            for pin, value in resistances.items()}


def simulate(waves, rs, rref):
    """Node voltages of the unloaded network at every time of WAVES, as {node: array}.

    The force pin that carries the excitation (FS while PHASE is low, FR while it is high) takes
    a copy of its current, and the other one returns it through the resistance of the real low
    side, so that the network sees no current of the ADC. Trapezoidal steps on the simulator's
    own times.
    """
    conductance, capacitance, index = matrices(rs, rref)
    resistances = low_sides(waves)
    grounded = {}
    for phase_b, pin in ((False, "r"), (True, "s")):
        matrix = conductance.copy()
        node = index["FR" if pin == "r" else "FS"]
        matrix[node, node] += 1 / resistances[pin]
        grounded[phase_b] = matrix

    time = waves["time"]
    state = np.zeros(len(index))
    voltages = np.zeros((len(time), len(index)))
    for step in range(1, len(time)):
        width = time[step] - time[step - 1]
        phase_b = bool(waves["v(xdut.phase)"][step] > THRESHOLD)
        high = "FR" if phase_b else "FS"
        current = waves["i(vforce_r)" if phase_b else "i(vforce_s)"]
        injected = np.zeros(len(index))
        injected[index[high]] = (current[step - 1] + current[step]) / 2
        matrix = grounded[phase_b]
        state = np.linalg.solve(capacitance / width + matrix / 2,
                                (capacitance / width - matrix / 2) @ state + injected)
        voltages[step] = state
    return {node: voltages[:, k] for node, k in index.items()}


def instants(waves):
    """The four sample instants, the falls of TRACK in the order SA, RA, RB, SB."""
    track = waves["v(xdut.track)"]
    falls = np.nonzero((track[:-1] > THRESHOLD) & (track[1:] <= THRESHOLD))[0]
    if len(falls) != len(SAMPLES):
        raise ReplicaError(f"TRACK falls {len(falls)} times, not {len(SAMPLES)}")
    time = waves["time"]
    return [time[k] + (track[k] - THRESHOLD) / (track[k] - track[k + 1]) * (time[k + 1] - time[k])
            for k in falls]


def disturbance(waves, rs, rref):
    """Residue of each pair at its sample instant, read at the ADC input and at the sense pins.

    The multiplexer maps the sensor pair straight and the reference pair inverted onto INP and
    INN. Returns figures in mV and the largest residue at the ADC input in LSB.
    """
    replica = simulate(waves, rs, rref)
    time = waves["time"]
    figures = {}
    largest = 0.0
    for name, instant in zip(SAMPLES, instants(waves)):
        positive, negative = ("SSP", "SSN") if name in ("sa", "sb") else ("SRN", "SRP")
        unloaded = np.interp(instant, time, replica[positive] - replica[negative])
        adc = np.interp(instant, time, waves["v(xdut.inp)"] - waves["v(xdut.inn)"]) - unloaded
        pins = np.interp(instant, time, waves[f"v({positive.lower()})"]
                         - waves[f"v({negative.lower()})"]) - unloaded
        figures[f"disturbance_{name}_mv"] = 1e3 * adc
        figures[f"pin_disturbance_{name}_mv"] = 1e3 * pins
        largest = max(largest, abs(adc))
    figures["disturbance_lsb"] = largest / LSB
    if not all(math.isfinite(value) for value in figures.values()):
        raise ReplicaError("a residue is not finite")
    return figures
