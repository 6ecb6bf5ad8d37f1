"""Branch noise include"""

import math
import re
from pathlib import Path

from ..spice import scaled_number

# Parameters of the include, each with its unit
PARAMETERS = {
    "noise_step": "s",
    "inoise_density": "A^2/Hz",
    "inoise_sigma": "A",
    "iflicker_sigma": "A",
}
PARAM = re.compile(r"^\.param\s+(\w+)\s*=\s*(\S+)\s*$", re.IGNORECASE)


class NoiseError(Exception):
    pass


def number(text, where):
    """A SPICE number with an optional scale suffix, which must be finite."""
    try:
        return scaled_number(text)
    except ValueError as error:
        raise NoiseError(f"{where}: {error}") from None


def step_sigma(density, step):
    """Sigma of a held Gaussian source of this step whose one-sided density is density."""
    if not (math.isfinite(density) and density > 0 and math.isfinite(step) and step > 0):
        raise NoiseError(f"a density of {density} A^2/Hz and a step of {step} s give no sigma")
    return math.sqrt(density / (2 * step))


def read_include(path):
    """The parameters of a branch noise include, in SI units; every one must be there, finite and positive."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path} does not exist; siksize noise writes it")
    lines = path.read_text(errors="replace").splitlines()
    if not lines or not lines[0].startswith("* Written by siksize noise"):
        raise NoiseError(f"{path} does not start with the line that names the command that wrote it")
    found = {}
    for number_of_line, line in enumerate(lines, 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        match = PARAM.match(stripped)
        if not match:
            raise NoiseError(f"{path}:{number_of_line}: {stripped!r} is not a .param line")
        name = match[1].lower()
        if name not in PARAMETERS:
            raise NoiseError(f"{path}:{number_of_line}: unknown parameter {name}")
        if name in found:
            raise NoiseError(f"{path}:{number_of_line}: {name} is given twice")
        found[name] = number(match[2], f"{path}:{number_of_line}")
    missing = [name for name in PARAMETERS if name not in found]
    if missing:
        raise NoiseError(f"{path} has no {', '.join(missing)}")
    negative = [name for name, value in found.items() if value <= 0]
    if negative:
        raise NoiseError(f"{path}: {', '.join(negative)} must be above zero")

    # Check that the sigma belongs to the density and the step
    expected = step_sigma(found["inoise_density"], found["noise_step"])
    if abs(found["inoise_sigma"] / expected - 1) > 1e-3:
        raise NoiseError(f"{path}: inoise_sigma {found['inoise_sigma']:.4g} A is not sqrt(inoise_density / 2 noise_step) "
                         f"= {expected:.4g} A")
    return found
