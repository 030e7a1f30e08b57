import os
import pathlib
import subprocess

from ovphi import benchlog

ROOT = pathlib.Path(__file__).resolve().parents[1]
MEASURE = ROOT / "benches" / "measure"
TAU = 1e-6
VI = 5.0
LOW = 1.0
HIGH = 4.0
WIDTH = 0.001               # half width of a bump, in tau


# WAVEFORMS, times in tau
def interpolate(points, time):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= time <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    return points[-1][1]


def with_bumps(points, bumps):
    """Narrow triangles to the given levels at the given times, on top of a piecewise-linear wave."""
    result = list(points)
    for time, value in bumps:
        result += [(time - WIDTH, interpolate(points, time - WIDTH)), (time, value),
                   (time + WIDTH, interpolate(points, time + WIDTH))]
    return sorted(result)


def gate(first_change, stop, sense, low=LOW, high=HIGH):
    """Output of a gate that settles in halves first_change + 3m and holds for two halves after.
    sense(m) is True where operation m leaves it high."""
    level = lambda m: high if sense(m) else low
    points = [(0.0, level(-1))]
    half = first_change
    m = 0
    while half <= stop:
        points += [(float(half), level(m - 1)), (float(half + 1), level(m))]
        half += 3
        m += 1
    points.append((float(stop + 1), points[-1][1]))
    return points


def pwl(points, tau=TAU):
    return "PWL(" + " ".join(f"{time * tau:.9g} {value:.9g}" for time, value in points) + ")"


# DECKS
def deck(title, sources, stop, control, step=TAU / 400):
    lines = [title, f"VPWR vpwr 0 {VI}", f"VTAU tau_value 0 {TAU}", *sources,
             f".tran {step:.6g} {stop * TAU:.6g}", ".control", "run", *control, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(text, folder, name="standin.sp"):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / name
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"), timeout=120)
    output = result.stdout + result.stderr
    if result.returncode != 0:
        raise benchlog.LogError(f"standin: ngspice exited {result.returncode}")
    return benchlog.blocks(output, path)
