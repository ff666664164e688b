import math

from . import measure

LOWFREQ_RATIO = 1e-3
LOWFREQ_GAMMA_L = 0.5
ELMORE_BOUND_PCT = 1.0
LOWFREQ_BOUND_PCT = 1.0
HIGHFREQ_BOUND_PCT = 1.0


class ProofError(measure.MeasureError):
    pass


# targets from extracted values

def elmore_expected(r, c, c_end, length_um):
    # distributed delay and end term
    return r * c * length_um ** 2 / 2 + r * length_um * c_end / 2


def lowfreq_frequency(r, c, l_field, length_um):
    # two limits on the frequency
    by_ratio = LOWFREQ_RATIO * r / (2 * math.pi * l_field)
    by_length = LOWFREQ_GAMMA_L ** 2 / (2 * math.pi * r * c * length_um ** 2)
    return min(by_ratio, by_length)


def lowfreq_expected(r, c, frequency):
    return math.sqrt(2 * math.pi * frequency * r * c / 2)


def without_end_capacitance(subckt, c_end_f):
    # the written cells alone: minus half the end capacitance at each port cancels it exactly in an .ac run
    return "\n".join([
        ".subckt cells near far",
        f"X1 near far {subckt}",
        f"Cend_near near 0 {-c_end_f / 2:.15g}",
        f"Cend_far far 0 {-c_end_f / 2:.15g}",
        ".ends cells",
    ]) + "\n"


# high-frequency alpha check

def highfreq_misses(rows):
    return [row for row in rows if not abs(row["error_pct"]) <= HIGHFREQ_BOUND_PCT]


def highfreq_worst(rows):
    rows = list(rows)
    if not rows:
        raise ProofError("no fine deck is short enough to measure alpha at the top of the band")
    worst = measure.worst_abs([(row["label"], row["error_pct"]) for row in rows])
    return worst[0], abs(worst[1])


def written_errors(proof, form):
    alpha, beta = proof[f"{form}_alpha_beta"]
    return {"elmore": (proof[f"{form}_elmore_s"] / proof["elmore_expected_s"] - 1) * 100,
            "alpha": (alpha / proof["lowfreq_expected"] - 1) * 100,
            "beta": (beta / proof["lowfreq_expected"] - 1) * 100}


def judged_rows(proof, claim, length):
    return [row for row in measure.compare_grids(proof["reference_grid"], proof[f"{claim.form}_grid"])
            if claim.holds(length, row[0])]


def misses(proofs, claim):
    found = []
    form = claim.form
    for length in claim.lengths():
        if length not in proofs:
            raise ProofError(f"no proof at the claimed length {length:g} um")
        proof = proofs[length]
        for name, quantity, kind, error, _, _ in judged_rows(proof, claim, length):
            if not measure.within(kind, error):
                found.append({"what": f"l{length:g} {name} {quantity}", "error": error, "unit": kind,
                              "bound": measure.bound(kind)})
        errors = written_errors(proof, form)
        for which, bound in (("elmore", ELMORE_BOUND_PCT), ("alpha", LOWFREQ_BOUND_PCT), ("beta", LOWFREQ_BOUND_PCT)):
            if not abs(errors[which]) <= bound:
                found.append({"what": f"l{length:g} {which}", "error": abs(errors[which]), "unit": "pct",
                              "bound": bound})
    return found


def verdict(proofs, claim):
    found = misses(proofs, claim)
    if not found:
        return None
    worst = max(found, key=lambda miss: miss["error"] / miss["bound"])
    return {"misses": len(found), "worst": worst["what"], "error": worst["error"], "unit": worst["unit"]}


def left_out_worst(proofs, default, claim):
    # points a narrowed claim leaves
    rows = []
    for length in default.lengths():
        if length not in proofs:
            raise ProofError(f"no proof at {length:g} um")
        for name, quantity, kind, error, _, _ in judged_rows(proofs[length], default, length):
            if not claim.holds(length, name):
                rows.append((f"l{length:g} {name} {quantity}", kind, error))
    if not rows:
        raise ProofError(f"the narrowed {default.form} claim leaves no simulated point out")
    worst = max(rows, key=lambda row: measure.bound_ratio(row[1], row[2]))
    return {"points": len(rows), "worst": worst[0], "error": worst[2], "unit": worst[1]}
