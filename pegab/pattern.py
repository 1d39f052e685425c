"""Finger sequences for matched rows."""

DUMMY = "X"


class PatternError(ValueError):
    pass


def _pairs(count, label):
    if count <= 0 or count % 2:
        raise PatternError(f"device {label} needs an even, positive finger count, got {count}")
    return count // 2


def mirror_row(ratio, unit_fingers, reference="R", output="O", dummies=1):
    """Finger labels of a 1:ratio mirror, reference in the centre, dummies at both ends.

    Fingers come in pairs that share a drain stripe, so every count is even; the output
    pairs are split evenly to both sides of the reference.
    """
    if not isinstance(ratio, int) or ratio < 1:
        raise PatternError(f"ratio must be a whole number of at least 1, got {ratio!r}")
    ref_pairs = _pairs(unit_fingers, reference)
    out_pairs = ratio * ref_pairs
    if out_pairs % 2:
        raise PatternError(
            f"1:{ratio} with {unit_fingers} fingers a unit leaves {out_pairs} output pairs, "
            "which cannot be split evenly around the reference; use a unit of "
            f"{2 * unit_fingers} fingers")
    side = [output] * out_pairs
    pairs = side[: out_pairs // 2] + [reference] * ref_pairs + side[out_pairs // 2:]
    return with_dummies(expand(pairs), dummies)


def interdigitated(fingers, dummies=1):
    """ABAB.. sequence of several devices, a pair of fingers at a time.

    fingers maps each label to its finger count. Pairs are dealt in turn from each
    device in proportion to its count, so that every device spreads across the row.
    """
    if not fingers:
        raise PatternError("no devices given")
    if DUMMY in fingers:
        raise PatternError(f"label {DUMMY!r} is kept for dummies")
    pairs = {label: _pairs(count, label) for label, count in fingers.items()}
    total = sum(pairs.values())
    placed = {label: 0 for label in pairs}
    sequence = []
    for step in range(total):
        # deal the pair to the device furthest behind its share
        label = max(pairs, key=lambda name: (pairs[name] * (step + 1) / total - placed[name],
                                             -list(pairs).index(name)))
        placed[label] += 1
        sequence.append(label)
    return with_dummies(expand(sequence), dummies)


def expand(pairs):
    return [label for label in pairs for _ in range(2)]


def with_dummies(sequence, count=1):
    if count < 0:
        raise PatternError("dummy count cannot be negative")
    return [DUMMY] * count + list(sequence) + [DUMMY] * count


def stripe_nets(sequence, source, drains):
    """Net of each diffusion stripe of a row of fingers.

    sequence lists the device of each finger; stripe i lies left of finger i. Every
    device has its source on the net source and its drain on drains[label]. Dummies
    have all terminals on source. Returns (nets, flipped), flipped[i] being true when
    finger i has its source on its right.
    """
    if not sequence:
        raise PatternError("empty finger sequence")
    nets = [source]
    flipped = []
    for index, label in enumerate(sequence):
        left = nets[-1]
        if label == DUMMY:
            if left != source:
                raise PatternError(f"dummy at finger {index} would touch drain net {left}")
            nets.append(source)
            flipped.append(False)
            continue
        if label not in drains:
            raise PatternError(f"finger {index} has unknown device {label!r}")
        drain = drains[label]
        if left == source:
            nets.append(drain)
            flipped.append(False)
        elif left == drain:
            nets.append(source)
            flipped.append(True)
        else:
            raise PatternError(f"finger {index} ({label}) would share a stripe with net {left}")
    if nets[-1] != source:
        raise PatternError(f"row ends on drain net {nets[-1]}; finger counts must be even")
    return nets, flipped
