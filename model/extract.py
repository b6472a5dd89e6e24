"""The Verilog-A model's parameters from the block runs, and the figures that hold it to the transistors."""

import math
import re
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
# the VGA's C2', which sets the scale of every VGA capacitor (only their ratios reach the gain)
C2V = 40e-15
# the pad's own metal, as CWPAD in cells/aeg_lna.spice
CPAD = 1e-15
# the settle and select switches: on conductance, and the select switch's series resistance
# (the follower's 1/gm at 1.5 uA and gm/ID 17.5 is 38 kOhm, the select switch about 5 kOhm)
GON = 1e-6
RSEL = 43e3


class MeasurementError(ValueError):
    """A simulation's output is missing, garbled or does not hold what a measurement needs."""


def pairs(stage):
    """Diode pairs of a stage's string, as the model's `define states them."""
    found = re.search(rf"(?m)^`define {stage.upper()}_PAIRS (\d+)\s*$", (HERE / "aegnode.va").read_text())
    if not found:
        raise MeasurementError(f"aegnode.va defines no {stage.upper()}_PAIRS")
    return int(found[1])


# ngspice output

def read_table(path):
    """A wrdata file written with wr_singlescale and wr_vecnames: (scale, {name: values}).

    A name given twice in a row is a complex vector (real and imaginary columns).
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path.name} was not written")
    lines = [line.split() for line in path.read_text().split("\n") if line.strip()]
    if len(lines) < 2:
        raise MeasurementError(f"{path.name} holds no data")
    names = lines[0]
    try:
        data = np.array([[float(value) for value in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasurementError(f"{path.name}: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path.name} has rows that do not match its {len(names)} columns")
    scale, vectors, column = data[:, 0], {}, 1
    while column < len(names):
        name = names[column]
        if column + 1 < len(names) and names[column + 1] == name:
            vectors[name] = data[:, column] + 1j*data[:, column + 1]
            column += 2
        else:
            vectors[name] = data[:, column]
            column += 1
    if np.any(np.diff(scale) <= 0):
        raise MeasurementError(f"{path.name}: the scale does not rise")
    return scale, vectors


def read_figures(text, names):
    """The values that an ngspice log prints as 'name = number', each exactly once."""
    found = {}
    for line in text.split("\n"):
        match = FIGURE.match(line)
        if match and match[1].lower() in names:
            name = match[1].lower()
            if name in found:
                raise MeasurementError(f"{name} is printed twice")
            try:
                found[name] = float(match[2])
            except ValueError:
                raise MeasurementError(f"{name} is not a number: {match[2]}") from None
            if not math.isfinite(found[name]):
                raise MeasurementError(f"{name} is {match[2]}")
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError(f"not printed: {', '.join(missing)}")
    return found


def column(vectors, name):
    if name not in vectors:
        raise MeasurementError(f"no vector {name}")
    return vectors[name]


# measurements on a frequency response

def interpolate(f, y, at):
    """y at frequency at, linear in log frequency between the two points around it."""
    if not f[0] <= at <= f[-1]:
        raise MeasurementError(f"{at} Hz is outside the sweep from {f[0]} to {f[-1]} Hz")
    x = np.log(f)
    return np.interp(math.log(at), x, np.real(y)) + 1j*np.interp(math.log(at), x, np.imag(y))


def lower_edge(f, gain, reference=100.0):
    """The first frequency, from the low end up, where |gain| rises through |gain(reference)|/sqrt(2)."""
    magnitude = np.abs(gain)
    edge = abs(interpolate(f, gain, reference))/math.sqrt(2)
    below = np.flatnonzero((magnitude[:-1] < edge) & (magnitude[1:] >= edge) & (f[1:] <= reference))
    if not len(below):
        raise MeasurementError("the gain never rises through its lower -3 dB level")
    i = below[0]
    share = math.log(edge/magnitude[i])/math.log(magnitude[i + 1]/magnitude[i])
    return float(f[i]*(f[i + 1]/f[i])**share)


def upper_edge(f, gain, reference=100.0):
    """The last frequency where |gain| falls through |gain(reference)|/sqrt(2)."""
    magnitude = np.abs(gain)
    edge = abs(interpolate(f, gain, reference))/math.sqrt(2)
    above = np.flatnonzero((magnitude[:-1] >= edge) & (magnitude[1:] < edge) & (f[:-1] >= reference))
    if not len(above):
        raise MeasurementError("the gain never falls through its upper -3 dB level")
    i = above[-1]
    share = math.log(edge/magnitude[i])/math.log(magnitude[i + 1]/magnitude[i])
    return float(f[i]*(f[i + 1]/f[i])**share)


def worst_ratio_error(model, reference):
    """(largest |model/reference - 1| in percent, its index) over paired values."""
    model, reference = np.asarray(model, float), np.asarray(reference, float)
    if model.shape != reference.shape or not len(model) or np.any(reference <= 0) or not np.all(np.isfinite(model)):
        raise MeasurementError("the gains to compare are missing, unequal in number or not positive")
    errors = np.abs(model/reference - 1)*100
    worst = int(np.argmax(errors))
    return float(errors[worst]), worst


def opamp(f, gain, top=1e3):
    """(DC gain, unity-gain frequency) of an op-amp's open-loop gain: its low-frequency end, and
    |A| f at top, where the gain falls as one pole."""
    a0 = float(abs(gain[0]))
    return a0, float(abs(interpolate(f, gain, top))*top)


# the string's feedback admittance

def ladder_admittance(s, resistance, well, count):
    """Short-circuit transfer admittance of count equal series sections that share resistance,
    with a well capacitance to ground at each of the count - 1 inner nodes."""
    a, b, c, d = np.ones_like(s), np.zeros_like(s), np.zeros_like(s), np.ones_like(s)
    section = resistance/count
    for k in range(count):
        b, d = a*section + b, c*section + d
        if k < count - 1:
            a, c = a + b*s*well, c + d*s*well
    return 1/b


def _linear_fit(matrix, target, weights):
    """Weighted least squares with every coefficient at or above zero, over a few columns.

    Each subset of the columns is tried; the columns are scaled to unit norm first because their
    values can lie 30 decades apart (a current noise against a voltage noise)."""
    best = None
    count = matrix.shape[1]
    for mask in range(1, 2**count):
        use = [k for k in range(count) if mask >> k & 1]
        a = matrix[:, use]*weights[:, None]
        norms = np.linalg.norm(a, axis=0)
        if np.any(norms == 0):
            continue
        b = target*weights
        stacked = np.concatenate([(a/norms).real, (a/norms).imag]), np.concatenate([b.real, b.imag])
        solution = np.linalg.lstsq(*stacked, rcond=None)[0]/norms
        if np.any(solution < 0):
            continue
        coefficients = np.zeros(count)
        coefficients[use] = solution
        residual = (matrix @ coefficients - target)*weights
        cost = float(np.sum(np.abs(residual)**2))
        if best is None or cost < best[0]:
            best = cost, coefficients, residual
    if best is None:
        raise MeasurementError("no fit with positive coefficients")
    return best


def fit_feedback(f, current, across, inner, count, band, anchor=100.0):
    """Fit current = (s C2 + ladder(R, Cw) + G) across + s Cin inner over the band of frequencies.

    current flows through the input capacitors into the op-amp input, across is the voltage from
    that input to the stage output, and inner the input's own voltage. Returns a dict of c2, r, cw,
    g, cin and the relative rms misfit. R and Cw are searched in log by Levenberg-Marquardt, and
    C2, G and Cin solved as a least-squares problem at each step. C2 is then taken from the
    admittance at the anchor frequency, so that the passband gain is the block's own.
    """
    measured = interpolate(f, current/across, anchor)
    anchor_inner = interpolate(f, inner/across, anchor)
    keep = (f >= band[0]) & (f <= band[1])
    if keep.sum() < 8:
        raise MeasurementError(f"fewer than 8 points between {band[0]} and {band[1]} Hz")
    f, current, across, inner = f[keep], current[keep], across[keep], inner[keep]
    s = 2j*math.pi*f
    weights = 1/np.abs(current)
    matrix = np.stack([s*across, across, s*inner], axis=1)

    def solve(x):
        known = ladder_admittance(s, math.exp(x[0]), math.exp(x[1]), count)*across
        cost, coefficients, residual = _linear_fit(matrix, current - known, weights)
        return np.concatenate([residual.real, residual.imag]), coefficients

    admittance = current/across
    c2_start = float(admittance[-1].imag/(2*math.pi*f[-1]))
    x = np.array([math.log(1/max(admittance[0].real, 1e-30)), math.log(max(c2_start, 1e-18)/count)])
    residual, coefficients = solve(x)
    damping = 1e-3
    for _ in range(200):
        jacobian = np.stack([(solve(x + step)[0] - residual)/1e-6 for step in np.eye(2)*1e-6], axis=1)
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ residual
        moved = False
        for _ in range(30):
            step = np.linalg.solve(normal + damping*np.diag(np.diag(normal) + 1e-30), -gradient)
            trial, trial_coefficients = solve(x + step)
            if trial @ trial < residual @ residual:
                x, residual, coefficients = x + step, trial, trial_coefficients
                damping = max(damping/3, 1e-9)
                moved = True
                break
            damping *= 4
        if not moved or np.max(np.abs(step)) < 1e-9:
            break
    rms = float(np.sqrt(np.mean(residual**2)*2))
    c2, g, cin = coefficients
    w = 2*math.pi*anchor
    string = ladder_admittance(np.array([1j*w]), math.exp(x[0]), math.exp(x[1]), count)[0] + g
    c2 = float((measured - 1j*w*cin*anchor_inner - string).imag/w)
    if c2 <= 0:
        raise MeasurementError("the feedback fit found no C2")
    return {"c2": float(c2), "r": math.exp(x[0]), "cw": math.exp(x[1]), "g": float(g), "cin": float(cin), "misfit": rms}


def fit_band(f, current, across, top=1e3):
    """From a thirtieth of the stage's corner 1/(2 pi R C2), judged from the data, up to top Hz."""
    admittance = current/across
    c2 = interpolate(f, admittance, 100.0).imag/(2*math.pi*100.0)
    corner = admittance[0].real/(2*math.pi*c2)
    if not corner > 0:
        raise MeasurementError("the feedback admittance has no conductance at the low end")
    return max(corner/30, f[0]), top


# noise

def noise_fit(target, bases):
    """Nonnegative weights of the basis spectra that best match the target in relative terms."""
    target = np.asarray(target, float)
    matrix = np.stack([np.asarray(basis, float) for basis in bases], axis=1)
    if np.any(target <= 0) or not np.all(np.isfinite(matrix)):
        raise MeasurementError("a noise spectrum to fit is not positive")
    _, coefficients, residual = _linear_fit(matrix.astype(complex), target.astype(complex), 1/target)
    return coefficients, float(np.sqrt(np.mean(np.abs(residual)**2)))


# the parameters

def stage_parameters(blocks_1111, blocks_0000, figures):
    """Every parameter but the noise, from the block runs at codes 1111 and 0000 and their operating point."""
    f, v = blocks_1111
    s100 = 2j*math.pi*100.0

    # LNA: the current through the pad probe, less the pad's own, feeds C1
    pad, inn, inp, lna = (column(v, name) for name in ("v(pad)", "v(xl.xst.inn)", "v(xl.xst.inp)", "v(lna)"))
    current = column(v, "i(vpad)") - 2j*math.pi*f*CPAD*pad
    c1 = float((interpolate(f, current, 100.0)/(s100*interpolate(f, pad - inn, 100.0))).real)
    lna_fit = fit_feedback(f, current, inn - lna, inn, pairs("lna"), fit_band(f, current, inn - lna))
    a0l, gbwl = opamp(f, -lna/(inn - inp))
    epsl = float((interpolate(f, inp/lna, 100.0)).real)

    # VGA: currents in units of its input capacitance at code 1111
    vin, vinn, vref, vga, col = (column(v, name) for name in ("v(vin)", "v(xv.xst.inn)", "v(vref_vga)", "v(vga)", "v(col_out)"))
    unit = 2j*math.pi*f*(vin - vinn)
    vga_fit = fit_feedback(f, unit, vinn - vga, vinn, pairs("vga"), fit_band(f, unit, vinn - vga))
    a0v, gbwv = opamp(f, -vga/(vinn - vref))
    f0, v0 = blocks_0000
    gain0 = abs(column(v0, "v(vga)")[0]/column(v0, "v(vin)")[0])
    if len(f0) != 1 or abs(f0[0] - 100.0) > 1e-6:
        raise MeasurementError("the code 0000 run is not one point at 100 Hz")
    gain15 = abs(interpolate(f, vga/vin, 100.0))
    inputs = C2V/vga_fit["c2"]
    c0 = inputs*gain0/gain15

    # follower, select switch and column
    gf = float(abs(interpolate(f, col/vga, 100.0)))
    return {
        "c1": c1, "cpad": CPAD, "c2l": lna_fit["c2"], "cinl": lna_fit["cin"], "rl": lna_fit["r"], "cwl": lna_fit["cw"],
        "goffl": lna_fit["g"], "a0l": a0l, "gbwl": gbwl, "offl": figures["lna_offset"], "epsl": epsl,
        "c0": c0, "cu": (inputs - c0)/15, "c2v": C2V, "cinv": vga_fit["cin"]*inputs, "rv": vga_fit["r"]/inputs,
        "cwv": vga_fit["cw"]*inputs, "goffv": vga_fit["g"]*inputs, "a0v": a0v, "gbwv": gbwv, "offv": figures["vga_offset"],
        "gf": gf, "vfol": figures["col_dc"] - gf*figures["vga_dc"], "rsel": RSEL, "gon": GON,
    }, {"lna_misfit": lna_fit["misfit"], "vga_misfit": vga_fit["misfit"]}


def instance(parameters, corner):
    """aeg_pixel as the model with these parameters, for a deck that includes it."""
    values = " ".join(f"{name}={value:.6g}" for name, value in parameters.items())
    return f"""* aeg_pixel as the Verilog-A model aegnode, parameters from the block runs at {corner}
* Written by model/extract.py.
.model aegnode_model aegnode
.subckt aeg_pixel pad col vref g0 g1 g2 g3 settle_lna settle_vga sel vdd vss
NPIX pad col vref g0 g1 g2 g3 settle_lna settle_vga sel vdd vss aegnode_model
+ {values}
.ends aeg_pixel
"""
