# Segment sums of partial inductance

import math

import numpy as np

MU0_4PI = 1e-7

# Gauss-Legendre order of the numerical mutual terms, and the panels per segment
# length over the pair's nearest distance
GAUSS_ORDER = 6
PANELS_PER_RATIO = 1.0
MOST_PANELS = 16

# Directions closer than this in |sin| count as parallel, and ends closer than this (um) as shared
PARALLEL_SINE = 1e-9
SHARED_END = 1e-6

# Grover's geometric mean distance of a rectangle is 0.2235 (w + t); strips narrower
# than this share of their distance take the series form
RECTANGLE_GMD = 0.2235
NARROW_STRIP = 0.05

_NODES, _WEIGHTS = np.polynomial.legendre.leggauss(GAUSS_ORDER)


class SegmentError(ValueError):
    pass


class Segments:
    """Straight filaments with the current flowing from start to end, in um.

    Each carries the width and thickness of its strip: the self term is taken
    at the rectangle's geometric mean distance, and two parallel strips of the
    same width side by side in one plane at the geometric mean distance of
    two thin strips.
    """

    def __init__(self, starts, ends, widths, thicknesses):
        starts, ends = (np.array(value, dtype=float, ndmin=2) for value in (starts, ends))
        widths, thicknesses = (np.array(value, dtype=float, ndmin=1) for value in (widths, thicknesses))
        count = starts.shape[0]
        if starts.shape != (count, 3) or ends.shape != (count, 3) or count == 0:
            raise SegmentError("segments need matching start and end points in three coordinates")
        if widths.shape != (count,) or thicknesses.shape != (count,):
            raise SegmentError("segments need one width and one thickness each")
        if not all(np.all(np.isfinite(value)) for value in (starts, ends, widths, thicknesses)):
            raise SegmentError("segment coordinates and sizes must be finite")
        if np.any(widths <= 0.0) or np.any(thicknesses <= 0.0):
            raise SegmentError("segment widths and thicknesses must be above zero")
        lengths = np.linalg.norm(ends - starts, axis=1)
        if np.any(lengths <= SHARED_END):
            raise SegmentError(f"a segment is shorter than {SHARED_END:g} um")
        self.starts, self.ends = starts, ends
        self.widths, self.thicknesses = widths, thicknesses
        self.lengths = lengths
        self.directions = (ends - starts) / lengths[:, None]

    def __len__(self):
        return self.starts.shape[0]

    def moved(self, offset=(0.0, 0.0, 0.0), mirror_x=False, turn=0.0):
        """The same filaments mirrored in x, turned about z (rad) and then shifted (um)."""
        starts, ends = self.starts.copy(), self.ends.copy()
        if mirror_x:
            starts[:, 0], ends[:, 0] = -starts[:, 0], -ends[:, 0]
        cosine, sine = math.cos(turn), math.sin(turn)
        rotation = np.array([[cosine, -sine, 0.0], [sine, cosine, 0.0], [0.0, 0.0, 1.0]])
        shift = np.asarray(offset, dtype=float)
        return Segments(starts @ rotation.T + shift, ends @ rotation.T + shift, self.widths, self.thicknesses)


def polyline(points, width, thickness):
    """Segments along a list of points, each point (x, y, z) in um."""
    points = np.array(points, dtype=float, ndmin=2)
    if points.ndim != 2 or points.shape[0] < 2 or points.shape[1] != 3:
        raise SegmentError("a polyline needs two or more points of three coordinates")
    count = points.shape[0] - 1
    return Segments(points[:-1], points[1:], np.full(count, width), np.full(count, thickness))


def joined(*parts):
    """One set of segments from several, in order."""
    if not parts:
        raise SegmentError("nothing to join")
    return Segments(np.vstack([part.starts for part in parts]), np.vstack([part.ends for part in parts]),
                    np.concatenate([part.widths for part in parts]),
                    np.concatenate([part.thicknesses for part in parts]))


def strip_gmd(distance, width):
    """Geometric mean distance of two equal thin strips side by side, centres `distance` apart.

    Exact for zero thickness (Grover, Inductance Calculations, chapter 3); it
    tends to the centre distance as the strips narrow.
    """
    distance, width = np.asarray(distance, dtype=float), np.asarray(width, dtype=float)
    near, far = distance - width, distance + width
    exact = ((far**2 * np.log(far) + near**2 * np.log(near) - 2 * distance**2 * np.log(distance))
             / (2 * width**2) - 1.5)

    # Narrow strips take Grover's series, since the closed form cancels its digits there
    ratio = (width / distance) ** 2
    series = np.log(distance) - ratio / 12 - ratio**2 / 60 - ratio**3 / 168 - ratio**4 / 360
    return np.exp(np.where(ratio < NARROW_STRIP**2, series, exact))


def _g(offset, distance):
    return offset * np.arcsinh(offset / distance) - np.sqrt(offset**2 + distance**2)


def _parallel(first, second, i, j, soft):
    """Mutual terms of parallel pairs from the closed form of two parallel filaments."""
    axis = first.directions[i]
    sense = np.sign(np.einsum("ij,ij->i", axis, second.directions[j]))
    start = np.einsum("ij,ij->i", second.starts[j] - first.starts[i], axis)
    end = np.einsum("ij,ij->i", second.ends[j] - first.starts[i], axis)
    low, high = np.minimum(start, end), np.maximum(start, end)
    across = (second.starts[j] - first.starts[i]) - start[:, None] * axis
    distance = np.linalg.norm(across, axis=1)

    # Side by side in one plane with equal widths: take the strips' mean distance
    level = np.abs(across[:, 2]) < SHARED_END
    equal = np.abs(first.widths[i] - second.widths[j]) < 1e-9
    beside = level & equal & (distance > first.widths[i] + 1e-9)
    distance = np.where(beside, strip_gmd(np.where(beside, distance, 2.0), np.where(beside, first.widths[i], 1.0)),
                        distance)

    # Collinear pairs that meet take the softening length; others keep a floor
    distance = np.maximum(np.sqrt(distance**2 + soft**2), 1e-9 * np.maximum(first.lengths[i], 1.0))
    length = first.lengths[i]
    total = _g(high, distance) - _g(low, distance) - _g(high - length, distance) + _g(low - length, distance)
    return MU0_4PI * sense * total * 1e-6


def _line_integral(first, i, points, soft):
    """Integral of dl / sqrt(r^2 + soft^2) along filament i from points of shape (pairs, nodes, 3)."""
    axis = first.directions[i][:, None, :]
    relative = points - first.starts[i][:, None, :]
    along = np.einsum("ijk,ijk->ij", relative, axis)
    across = np.linalg.norm(relative - along[..., None] * axis, axis=2)
    across = np.maximum(np.sqrt(across**2 + soft[:, None] ** 2), 1e-12)
    length = first.lengths[i][:, None]
    return np.arcsinh((length - along) / across) + np.arcsinh(along / across)


def _numerical(first, second, i, j, soft):
    """Mutual terms of non-parallel pairs by Gauss-Legendre over the second filament.

    The integral along the first filament is closed. The second is cut into
    panels by its length over the pair's nearest distance (or the softening
    length, where the pair meets at an end), so the integrand stays smooth
    on each panel.
    """
    result = np.zeros(i.size)
    nearest = np.maximum(_closest(first, second, i, j), soft)
    panels = np.clip(np.ceil(PANELS_PER_RATIO * second.lengths[j] / np.maximum(nearest, 1e-9)), 1, MOST_PANELS)
    cosine = np.einsum("ij,ij->i", first.directions[i], second.directions[j])
    for count in np.unique(panels).astype(int):
        pick = np.flatnonzero(panels == count)
        edges = np.linspace(0.0, 1.0, count + 1)
        middle = 0.5 * (edges[:-1] + edges[1:])
        half = 0.5 / count
        fractions = (middle[:, None] + half * _NODES[None, :]).ravel()
        weights = np.tile(half * _WEIGHTS, count)
        span = second.ends[j[pick]] - second.starts[j[pick]]
        points = second.starts[j[pick]][:, None, :] + fractions[None, :, None] * span[:, None, :]
        inner = _line_integral(first, i[pick], points, soft[pick])
        result[pick] = cosine[pick] * second.lengths[j[pick]] * (inner @ weights)
    return MU0_4PI * result * 1e-6


def _closest(first, second, i, j):
    """Least distance between each pair of filaments, sampled along the second."""
    fractions = np.linspace(0.0, 1.0, 9)
    span = second.ends[j] - second.starts[j]
    points = second.starts[j][:, None, :] + fractions[None, :, None] * span[:, None, :]
    relative = points - first.starts[i][:, None, :]
    along = np.clip(np.einsum("ijk,ik->ij", relative, first.directions[i]), 0.0, first.lengths[i][:, None])
    foot = first.starts[i][:, None, :] + along[..., None] * first.directions[i][:, None, :]
    return np.min(np.linalg.norm(points - foot, axis=2), axis=1)


def mutual_matrix(first, second, same=False):
    """Mutual partial inductance of every filament of `first` with every one of `second` (H).

    With `same`, the two are one set and the diagonal holds the self terms.
    """
    count, other = len(first), len(second)
    i, j = (index.ravel() for index in np.meshgrid(np.arange(count), np.arange(other), indexing="ij"))
    return _pair_terms(first, second, i, j, same).reshape(count, other)


def _pair_terms(first, second, i, j, same):
    """Mutual terms of the pairs (first[i], second[j]), self terms where same and i equals j."""
    result = np.zeros(i.size)
    diagonal = (i == j) if same else np.zeros(i.size, dtype=bool)

    # Self terms at the rectangle's geometric mean distance
    if same:
        gmd = RECTANGLE_GMD * (first.widths[i[diagonal]] + first.thicknesses[i[diagonal]])
        length = first.lengths[i[diagonal]]
        result[diagonal] = MU0_4PI * 2 * (_g(length, gmd) + gmd) * 1e-6

    sine = np.linalg.norm(np.cross(first.directions[i], second.directions[j]), axis=1)
    parallel = (sine < PARALLEL_SINE) & ~diagonal

    # Pairs that meet at an end belong to one strip, so their kernel is softened
    # by the strips' geometric mean distance as the self terms are; a split
    # straight strip then sums to the self term of the whole
    touching = np.zeros(i.size, dtype=bool)
    for one, two in ((first.starts, second.starts), (first.starts, second.ends),
                     (first.ends, second.starts), (first.ends, second.ends)):
        touching |= np.linalg.norm(one[i] - two[j], axis=1) < SHARED_END
    gmd = RECTANGLE_GMD * np.sqrt((first.widths[i] + first.thicknesses[i]) * (second.widths[j] + second.thicknesses[j]))
    soft = np.where(touching & ~diagonal, gmd, 0.0)

    result[parallel] = _parallel(first, second, i[parallel], j[parallel], soft[parallel])
    rest = ~parallel & ~diagonal
    if np.any(rest):
        result[rest] = _numerical(first, second, i[rest], j[rest], soft[rest])
    if not np.all(np.isfinite(result)):
        raise SegmentError("a mutual term is not finite")
    return result


def inductance(segments):
    """Partial self inductance of a path: every self term and every mutual term, both ways (H)."""
    return float(np.sum(_pair_terms(segments, segments, *np.triu_indices(len(segments)), same=True)
                        * np.where(np.equal(*np.triu_indices(len(segments))), 1.0, 2.0)))


def mutual(first, second):
    """Mutual inductance of two paths (H), positive when their currents link the same way."""
    return float(np.sum(mutual_matrix(first, second)))
