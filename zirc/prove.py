import math

from . import measure

LOWFREQ_RATIO = 1e-3
LOWFREQ_GAMMA_L = 0.5
ELMORE_BOUND_PCT = 1.0
LOWFREQ_BOUND_PCT = 1.0



def elmore_expected(r_ref, c_ref, c_end, length_um):
    # distributed delay and end term
    return r_ref * c_ref * length_um ** 2 / 2 + r_ref * length_um * c_end / 2


def lowfreq_frequency(r_ref, c_ref, l_field, length_um):
    # omega L'/R' well below 0.005, and a study line with |gamma| l of at most a half
    by_ratio = LOWFREQ_RATIO * r_ref / (2 * math.pi * l_field)
    by_length = LOWFREQ_GAMMA_L ** 2 / (2 * math.pi * r_ref * c_ref * length_um ** 2)
    return min(by_ratio, by_length)


def lowfreq_expected(r_ref, c_ref, frequency):
    return math.sqrt(2 * math.pi * frequency * r_ref * c_ref / 2)


def written_errors(proof, form):
    alpha, beta = proof[f"{form}_alpha_beta"]
    return {"elmore": (proof[f"{form}_elmore_s"] / proof["elmore_expected_s"] - 1) * 100,
            "alpha": (alpha / proof["lowfreq_expected"] - 1) * 100,
            "beta": (beta / proof["lowfreq_expected"] - 1) * 100}


def validity(r, l, c):
    # the RC ladder holds for ramps slower than the knee at the separation frequency,
    # and for sources no stronger than the lossless characteristic impedance
    fsep = 0.09545 * r / (2 * math.pi * l)
    z0 = math.sqrt(l / c)
    return {"fsep_hz": fsep, "z0_ohm": z0, "ramp_min_s": 0.35 / fsep, "source_min_ohm": z0}


def inside(point, valid):
    return point.source_ohm >= valid["source_min_ohm"] and point.ramp_s >= valid["ramp_min_s"]


def misses(proofs, form):
    found = []
    for length, proof in sorted(proofs.items()):
        for name, quantity, kind, error, _, _ in measure.compare_grids(proof["reference_grid"], proof[f"{form}_grid"]):
            if not measure.within(kind, error):
                found.append({"what": f"l{length:g} {name} {quantity}", "error": error, "unit": kind,
                              "bound": measure.bound(kind)})
        errors = written_errors(proof, form)
        for which, bound in (("elmore", ELMORE_BOUND_PCT), ("alpha", LOWFREQ_BOUND_PCT), ("beta", LOWFREQ_BOUND_PCT)):
            if not abs(errors[which]) <= bound:
                found.append({"what": f"l{length:g} {which}", "error": abs(errors[which]), "unit": "pct",
                              "bound": bound})
    return found


def verdict(proofs, form):
    found = misses(proofs, form)
    if not found:
        return None
    worst = max(found, key=lambda miss: miss["error"] / miss["bound"])
    return {"misses": len(found), "worst": worst["what"], "error": worst["error"], "unit": worst["unit"]}
