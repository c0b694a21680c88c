"""Die-level process terms, written as numbers into a copy of a corner header."""
import math
import os
import random
import re
from collections import namedtuple


class DieError(ValueError):
    pass


# PROCESS TERMS
# Sigmas of the kit's process statistics (the commented statistics block of
# combined/continuous/models_global.spice). form "abs" adds sigma * z, "rel" scales by 1 + sigma * z,
# "log" by exp(sigma * z). Thresholds sit in models_global.spice, which sets them to 0 after the
# parameter files, so they are written after the header's last include; the kit keeps the first
# definition of a {NOM+corner_factor*X} parameter, so those are rewritten in a copy of their file.
Term = namedtuple("Term", "param sigma form source")
TERMS = {
    "vth_n": Term("sw_vth0_sky130_fd_pr__nfet_01v8_mc", 0.006, "abs", "global"),
    "vth_p": Term("sw_vth0_sky130_fd_pr__pfet_01v8_mc", 0.009, "abs", "global"),
    "polycd": Term("sw_polycd", 1.5e-9, "abs", "fet"),
    "activecd": Term("sw_activecd", 5e-9, "abs", "fet"),
    "res": Term("sw_sky130_fd_pr__res_high_po_rs", 0.035, "rel", "res"),
    "poly_head": Term("sw_poly_head_res", 0.025, "rel", "res"),
    "rp1": Term("sw_rp1", 0.025, "rel", "res"),
    "nldd": Term("sw_nldd", 0.025, "rel", "fet"),
    "nsd_pw_cj": Term("sw_nsd_pw_cj", 0.025, "rel", "fet"),
    "psd_nw_cj": Term("sw_psd_nw_cj", 0.025, "rel", "fet"),
    "nw_pw_cj": Term("sw_nw_pw_cj", 0.025, "rel", "fet"),
    "pw_dnw_cj": Term("sw_pw_dnw_cj", 0.025, "rel", "fet"),
    "dnw_sub_cj": Term("sw_dnw_sub_cj", 0.025, "rel", "fet"),
    "fox_cap": Term("sw_fox_cap", 0.0475, "rel", "cap"),
    "fox_poly_cap": Term("sw_fox_poly_cap", 0.0475, "rel", "cap"),
    "li_cap": Term("sw_li_cap", 0.1, "log", "cap"),
    "mim_cap": Term("sw_cap_mim_ca", 0.027, "rel", "cap"),
}

# the five that set the trim window (Vth n and p, poly and active CD, every res_high_po together)
MAIN_TERMS = ("vth_n", "vth_p", "polycd", "activecd", "res")

PARAMETER_FILE = re.compile(r"^\.include\s+(\S*parameters_(fet|res|cap)_\w+\.spice)\s*$", re.M)
KIT_PARAM = r"^\.param\s+{name}\s*=\s*\{{\s*([-+0-9.eE]+)\s*\+\s*corner_factor\s*\*\s*([-+0-9.eE]+)\s*\}}.*$"


def draw(seed, terms=TERMS):
    """One die: a unit normal for every term, from a seed of its own."""
    generator = random.Random(seed)
    return {name: generator.gauss(0.0, 1.0) for name in sorted(terms)}


def shifted(term, nominal, z):
    if not math.isfinite(z):
        raise DieError(f"draw {z} for {term.param}")
    if term.form == "abs":
        return nominal + term.sigma * z
    if term.form == "rel":
        return nominal * (1.0 + term.sigma * z)
    return nominal * math.exp(term.sigma * z)


def _corner_factor(header):
    match = re.search(r"^\.param\s+corner_factor\s*=\s*([-+0-9.eE]+)\s*$", header, re.M)
    if not match:
        raise DieError("header sets no corner_factor")
    return float(match.group(1))


def _rewrite(path, die, source, factor):
    """A kit parameter file with the die's terms of that file as numbers; the values it writes."""
    if not os.path.isfile(path):
        raise DieError(f"no kit parameter file {path}")
    text = open(path).read()
    values = {}
    for name, z in die.items():
        term = TERMS[name]
        if term.source != source:
            continue
        pattern = re.compile(KIT_PARAM.format(name=re.escape(term.param)), re.M)
        match = pattern.search(text)
        if not match:
            raise DieError(f"{term.param} is not a corner parameter in {path}")
        nominal = float(match.group(1)) + factor * float(match.group(2))
        values[name] = shifted(term, nominal, z)
        text = pattern.sub(f".param {term.param} = {values[name]:.12g}", text)
    return text, values


def header(text, die, work, seed=None):
    """Header text of one die, its parameter files copied into work; returns (text, values).

    die maps term names to draws in sigma; seed, where given, turns mismatch on with that seed."""
    unknown = set(die) - set(TERMS)
    if unknown:
        raise DieError(f"no process term {sorted(unknown)}")
    factor = _corner_factor(text)
    found = PARAMETER_FILE.findall(text)
    if sorted(source for _, source in found) != ["cap", "fet", "res"]:
        raise DieError("header does not include one fet, res and cap parameter file")
    values = {}
    for path, source in found:
        copied, written = _rewrite(path, die, source, factor)
        values.update(written)
        local = os.path.join(work, "die_" + os.path.basename(path))
        with open(local, "w") as handle:
            handle.write(copied)
        text = text.replace(f".include {path}", f".include {local}")

    # thresholds after the last include, where models_global.spice can no longer zero them
    lines = [f".param {TERMS[name].param} = {shifted(TERMS[name], 0.0, z):.12g}"
             for name, z in sorted(die.items()) if TERMS[name].source == "global"]
    values.update({name: shifted(TERMS[name], 0.0, z) for name, z in die.items()
                   if TERMS[name].source == "global"})
    includes = [match.end() for match in re.finditer(r"^\.include .*$", text, re.M)]
    if not includes:
        raise DieError("header has no include")
    last = includes[-1]
    text = text[:last] + "\n* DIE TERMS\n" + "\n".join(lines) + text[last:]

    if seed is not None:
        text, count = re.subn(r"^\.param MC_MM_SWITCH=\d+", ".param MC_MM_SWITCH=1", text, flags=re.M)
        text, seeds = re.subn(r"^\.option seed=\d+\s*$", f".option seed={int(seed)}", text, flags=re.M)
        if count != 1 or seeds != 1:
            raise DieError("header has no single mismatch switch and seed line")
    return text, values


def write_header(text, die, work, seed=None, name="die_header.spice"):
    body, values = header(text, die, work, seed)
    path = os.path.join(work, name)
    with open(path, "w") as handle:
        handle.write(body)
    return path, values
