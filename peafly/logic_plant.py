# Loop plant for the logic cases

import json

from model.plant import F_REF, Plant


def case_plant(data, case):
    """The corner's plant with its frequencies scaled as a case asks, so that its target lands
    at a chosen place against the bands."""
    plant = Plant.from_dict(data)
    rules = [rule for rule in ("at_vset", "between", "top_out") if rule in case]
    if len(rules) > 1:
        raise ValueError(f"a case takes one scaling rule, not {', '.join(rules)}")
    if not rules:
        return plant
    target = case["n"] * F_REF
    if "at_vset" in case:
        scale = case["at_vset"] * target / plant.at_vset(case["band"])
    elif "between" in case:
        low, high = plant.at_vset(case["band"]), plant.at_vset(case["band"] + 1)
        scale = target / (low + case["between"] * (high - low))
    elif "top_out" in case:
        scale = case["top_out"] * target / float(plant.frequency(15, 0.0))
    scaled = json.loads(json.dumps(data))
    for curve in scaled["vco"]["bands"].values():
        for points in [curve] + ([curve["lock"]] if "lock" in curve else []):
            points["freq"] = [f * scale for f in points["freq"]]
    return Plant.from_dict(scaled)


def search_result(plant, n):
    """Bands that the search may keep and that the band choice may pick. A window's count is its
    exact value rounded either way, and one count is F_REF / 8 in a short window at vset and
    F_REF / 64 in a long one."""
    target = n * F_REF
    at_vset = [plant.at_vset(band) for band in range(16)]

    def kept_with(offset):
        return max([band for band in range(16) if at_vset[band] + offset < target], default=0)

    kept = set(range(kept_with(F_REF / 8), kept_with(0.0) + 1))
    chosen = set()
    for band in kept:
        if band == 15:
            chosen.add(band)
            continue
        lower, upper = abs(at_vset[band] - target), abs(at_vset[band + 1] - target)
        if abs(lower - upper) <= 2 * F_REF / 64:
            chosen |= {band, band + 1}
        else:
            chosen.add(band + 1 if upper < lower else band)
    return kept, chosen


def phase_errors(comparisons):
    """fb minus ref of each PFD comparison, in seconds."""
    if not comparisons:
        raise ValueError("no PFD comparisons")
    return [fb - ref for ref, fb in comparisons]
