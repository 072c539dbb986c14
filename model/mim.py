"""The kit's MIM capacitor (sky130_fd_pr__cap_mim_m3_1) at its corners."""

import os
import re

# The combined models give C = ca (W + dw) (L + dw), with no mismatch at a
# corner. dw is the edge term: the corners move it as well as ca, so a small
# capacitor moves more than a large one.
KIT = os.path.join(os.environ.get("PDK_ROOT", "$PDK_ROOT"), "sky130A", "libs.tech", "combined")
MODEL = os.path.join(KIT, "continuous", "models_capacitors.spice")
CAPS = ("nom", "high", "low")
DEVICE = "sky130_fd_pr__cap_mim_m3_1"


class KitError(ValueError):
    pass


def parameters_file(cap):
    if cap not in CAPS:
        raise KitError(f"no MIM corner {cap!r}; one of {CAPS}")
    return os.path.join(KIT, "continuous", f"parameters_cap_{cap}.spice")


def check_model(path=MODEL):
    """Refuse a kit whose MIM model is not ca (W + dw) (L + dw)."""
    if not os.path.isfile(path):
        raise KitError(f"{path}: no such file")
    text = re.sub(r"\n\+", " ", open(path).read())
    m = re.search(rf"\.subckt\s+{DEVICE}\b(.*?)\.ends", text, re.S | re.I)
    if not m:
        raise KitError(f"{path}: no .subckt {DEVICE}")
    body = re.sub(r"\s+", "", m.group(1).lower())
    for need in ("wc={w+sw_cap_mim_dw*1e6}", "lc={l+sw_cap_mim_dw*1e6}", "carea={sw_cap_mim_ca*wc*lc*"):
        if need not in body:
            raise KitError(f"{path}: {DEVICE} is not ca (W + dw) (L + dw) ({need} not found)")


def _param(text, name, corner_factor, path):
    m = re.search(rf"^\.param\s+{name}\s*=\s*\{{\s*([-+\d.eE]+)\s*\+\s*corner_factor\s*\*\s*([-+\d.eE]+)\s*\}}",
                  text, re.M)
    if not m:
        raise KitError(f"{path}: no {name} of the form {{nominal+corner_factor*shift}}")
    return float(m.group(1)) + corner_factor * float(m.group(2))


def read_terms(path, corner_factor=1.0):
    """(ca in fF/um2, dw in um) from one of the kit's parameters_cap files."""
    if not os.path.isfile(path):
        raise KitError(f"{path}: no such file")
    text = open(path).read()
    ca = _param(text, "sw_cap_mim_ca", corner_factor, path) * 1e15
    dw = _param(text, "sw_cap_mim_dw", corner_factor, path) * 1e6
    if not (1.0 < ca < 3.0 and 0.0 <= dw < 0.5):
        raise KitError(f"{path}: MIM terms out of range, ca {ca} fF/um2, dw {dw} um")
    return ca, dw


def terms(cap):
    """(ca fF/um2, dw um) of the kit at cap = "nom", "high" or "low"."""
    check_model()
    return read_terms(parameters_file(cap))


def header_terms(header):
    """(ca, dw) of the MIM corner that a simulation header includes (its
    parameters_cap file and corner_factor)."""
    text = open(header).read()
    files = re.findall(r"^\.include\s+\"?(\S*parameters_cap_\w+\.spice)\"?", text, re.M | re.I)
    if len(files) != 1:
        raise KitError(f"{header}: {len(files)} parameters_cap files included, not one")
    factor = re.findall(r"^\.param\s+corner_factor\s*=\s*([-+\d.eE]+)\s*$", text, re.M | re.I)
    if len(factor) != 1:
        raise KitError(f"{header}: no single corner_factor")
    models = re.findall(r"^\.include\s+\"?(\S*models_capacitors\.spice)\"?", text, re.M | re.I)
    if len(models) != 1:
        raise KitError(f"{header}: {len(models)} models_capacitors files included, not one")
    check_model(models[0])
    return read_terms(files[0], float(factor[0]))


def capacitance(w_um, l_um, kit_terms):
    """fF of a W x L um MIM at the terms (ca, dw)."""
    ca, dw = kit_terms
    return ca * (w_um + dw) * (l_um + dw)


def square(side_um, kit_terms):
    return capacitance(side_um, side_um, kit_terms)
