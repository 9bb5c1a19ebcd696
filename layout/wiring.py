# Tank wiring estimate on SG13G2

import ast
import json
import math
import re
from pathlib import Path

import klayout.db as db
import numpy as np
import scipy.sparse as sparse
import scipy.sparse.csgraph as csgraph
import scipy.sparse.linalg as sparse_linalg

# Conductors: GDS layer, sheet resistance (ohm/sq) and thickness (um) from the PDK's
# typical ITF stack (RPSQ, THICKNESS), DC current limit (mA/um of width) from the
# SG13G2 Process Specification, maximum current densities, and the finest grid (um).
# TopMetal2's and TopVia2's limits come from the kit's technology LEF
# (sg13g2_tech.lef, DCCURRENTDENSITY), which gives the other layers the same
# limits as the Process Specification.
CONDUCTORS = {
    "Metal1": ((8, 0), 0.110, 0.42, 1.0, 0.05),
    "Metal2": ((10, 0), 0.088, 0.49, 2.0, 0.05),
    "Metal3": ((30, 0), 0.088, 0.49, 2.0, 0.05),
    "Metal4": ((50, 0), 0.088, 0.49, 2.0, 0.05),
    "Metal5": ((67, 0), 0.088, 0.49, 2.0, 0.05),
    "TopMetal1": ((126, 0), 0.018, 2.0, 15.0, 0.2),
    "TopMetal2": ((134, 0), 0.011, 3.0, 16.0, 0.2),
}

# Cuts between conductors: GDS layer, lower and upper conductor, resistance a cut
# (ohm, ITF RPV) and DC limit (mA a cut, Process Specification and, for TopVia2,
# the technology LEF). A layer without a limit fails the check.
CUTS = {
    "Via1": ((19, 0), "Metal1", "Metal2", 9.0, 0.4),
    "Via2": ((29, 0), "Metal2", "Metal3", 9.0, 0.4),
    "Via3": ((49, 0), "Metal3", "Metal4", 9.0, 0.4),
    "Via4": ((66, 0), "Metal4", "Metal5", 9.0, 0.4),
    "TopVia1": ((125, 0), "Metal5", "TopMetal1", 2.2, 1.4),
    "TopVia2": ((133, 0), "TopMetal1", "TopMetal2", 1.1, 10.0),
}

# Device layers
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
MIM = (36, 0)
VMIM = (129, 0)

# Contact resistance a cut (ohm, ITF RPV of ContIntActiv and Cont)
CONT_ACTIV_OHM = 17.0
CONT_POLY_OHM = 15.0

# Device capacitance, zero bias, from the PDK's model cards
EPSILON_OXIDE = 3.9 * 8.854e-12
CMIM_F_PER_UM2 = 1.5e-15
CMIM_F_PER_UM = 40e-18
VARACTOR_COX = EPSILON_OXIDE / 6.945e-9 * 1e-12
MOS_FIGURES = {
    # toxo (m), cjorbot (F/m^2), cjorgat (F/m)
    "nmos": (2.2404e-9, 0.97636e-3, 3e-11),
    "pmos": (1.9704e-9, 0.86306e-3, 2.7474e-11),
}

# Design figures: the band's ends, the largest tail current (4 mA at trim code 3,
# 1.125 of nominal) and the mirror's 1 mA. Every side swings at most half the
# highest supply (1.26 V) about its mean, and every group carries its RF current at
# the band's top, which overstates the band units.
CODE7_HZ = 2.2e9
RF_HZ = 2.8e9
SWING_PEAK_SIDE_V = 1.26 / 2
TAIL_AMPERE = 4.5e-3
MIRROR_AMPERE = 1e-3
MU0_OVER_2PI = 2e-7 * 1e-6

TANK_LABELS = ("tank_p", "tank_n")
CHAIN_LABELS = ("vdd", "tail_drain", "top", "tank_p", "tank_n", "vss")
BAND_LABELS = ("band0", "band1", "band2")
GROUP_KINDS = ("varactor", "band", "pair_drain")

MAX_PIXELS_A_LAYER = 250_000

# Current density is averaged over a square of 0.6 um, so that the crowding at an
# inner corner or at a via's edge, which the kit's per-width limits do not mean,
# does not stand for the line's current
SMOOTHING_UM = 0.3


class WiringError(Exception):
    pass


def um(value, dbu):
    return value * dbu


# The coil's model

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not found:
        raise WiringError(f"cannot read the number {text!r}")
    return float(found.group(1)) * SUFFIXES.get(found.group(2), 1.0)


def evaluate(text, parameters):
    """A SPICE value: a number, or a {braced} expression of numbers and parameters."""
    text = text.strip()
    if not (text.startswith("{") and text.endswith("}")):
        return spice_number(text)

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name) and node.id.lower() in parameters:
            return parameters[node.id.lower()]
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            value = walk(node.operand)
            return -value if isinstance(node.op, ast.USub) else value
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        raise WiringError(f"cannot evaluate {text!r}")

    try:
        tree = ast.parse(text[1:-1], mode="eval")
    except SyntaxError as error:
        raise WiringError(f"cannot evaluate {text!r}") from error
    return walk(tree)


OPERATORS = {ast.Add: lambda a, b: a + b, ast.Sub: lambda a, b: a - b, ast.Mult: lambda a, b: a * b,
             ast.Div: lambda a, b: a / b, ast.Pow: lambda a, b: a ** b}


def read_coil(path, name="coil"):
    """Series inductance (H) and series resistance (ohm) of the coil's subcircuit."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise WiringError(f"cannot read the coil model {path}: {error}") from error
    found = re.search(rf"(?ims)^\.subckt\s+{name}\b.*?^\.ends\b", text)
    if not found:
        raise WiringError(f"{path} holds no subcircuit {name}")
    parameters = {}
    henry = ohm = 0.0
    for line in found.group(0).splitlines()[1:-1]:
        words = re.split(r"\s[$;]", line)[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".param":
            for word in " ".join(words[1:]).replace(" = ", "=").split():
                key, _, value = word.partition("=")
                parameters[key.lower()] = evaluate(value, parameters)
        elif words[0][0].lower() == "l" and len(words) >= 4:
            henry += evaluate(words[3], parameters)
        elif words[0][0].lower() == "r" and len(words) >= 4:
            ohm += evaluate(words[3], parameters)
    if henry <= 0 or ohm <= 0:
        raise WiringError(f"the coil in {path} has no series inductance and resistance to read")
    return henry, ohm


# Geometry helpers

def region_of(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def boxes_of(region):
    """Every polygon of a region cut into horizontal trapezoids, as their boxes (dbu)."""
    boxes = [polygon.bbox() for polygon in region.decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each()]
    if not boxes:
        return np.zeros((0, 4), dtype=np.int64)
    return np.array([(box.left, box.bottom, box.right, box.top) for box in boxes], dtype=np.int64)


def inner_point(polygon):
    """A point inside a polygon: the centre of its largest trapezoid."""
    pieces = db.Region(polygon).decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids)
    best = max(pieces.each(), key=lambda piece: piece.area())
    return best.bbox().center()


# Pixel grid of one conductor of one net

class Grid:
    """Square pixels of one conductor, each with the fraction of it that metal covers."""

    def __init__(self, name, region, pitch):
        self.name = name
        self.pitch = pitch
        rows, columns, fractions = [], [], []
        for left, bottom, right, top in boxes_of(region):
            i0, i1 = left // pitch, (right - 1) // pitch
            j0, j1 = bottom // pitch, (top - 1) // pitch
            xs = np.arange(i0, i1 + 1)
            ys = np.arange(j0, j1 + 1)
            cover_x = (np.minimum((xs + 1) * pitch, right) - np.maximum(xs * pitch, left)) / pitch
            cover_y = (np.minimum((ys + 1) * pitch, top) - np.maximum(ys * pitch, bottom)) / pitch
            grid_x, grid_y = np.meshgrid(xs, ys, indexing="ij")
            rows.append(grid_x.ravel())
            columns.append(grid_y.ravel())
            fractions.append(np.outer(cover_x, cover_y).ravel())
        if not rows:
            self.keys = np.zeros(0, dtype=np.int64)
            self.fraction = np.zeros(0)
            self.i = self.j = np.zeros(0, dtype=np.int64)
            return
        i = np.concatenate(rows)
        j = np.concatenate(columns)
        keys = self.key(i, j)
        self.keys, inverse = np.unique(keys, return_inverse=True)
        self.fraction = np.minimum(np.bincount(inverse, weights=np.concatenate(fractions)), 1.0)
        self.i, self.j = self.unkey(self.keys)

    OFFSET = 1 << 24

    @classmethod
    def key(cls, i, j):
        return (np.asarray(i, dtype=np.int64) + cls.OFFSET) * (cls.OFFSET * 2) + (np.asarray(j, dtype=np.int64) + cls.OFFSET)

    @classmethod
    def unkey(cls, keys):
        return keys // (cls.OFFSET * 2) - cls.OFFSET, keys % (cls.OFFSET * 2) - cls.OFFSET

    def __len__(self):
        return len(self.keys)

    def find(self, i, j):
        """Pixel indexes of (i, j), -1 where metal covers none."""
        keys = self.key(i, j)
        position = np.searchsorted(self.keys, keys)
        position = np.minimum(position, max(len(self.keys) - 1, 0))
        found = (len(self.keys) > 0) & (self.keys[position] == keys) if len(self.keys) else np.zeros(len(keys), bool)
        return np.where(found, position, -1)

    def at(self, x, y):
        return self.find(np.floor_divide(x, self.pitch), np.floor_divide(y, self.pitch))

    def at_solid(self, x, y):
        """The pixel at (x, y), moved to the fullest of its neighbours when metal covers under half of it."""
        i = np.floor_divide(x, self.pitch)
        j = np.floor_divide(y, self.pitch)
        found = self.find(i, j)
        cover = np.where(found >= 0, self.fraction[np.maximum(found, 0)] if len(self.fraction) else 0.0, -1.0)
        for di in (-1, 0, 1):
            for dj in (-1, 0, 1):
                other = self.find(i + di, j + dj)
                other_cover = np.where(other >= 0, self.fraction[np.maximum(other, 0)] if len(self.fraction) else 0.0, -1.0)
                better = (other >= 0) & (cover < 0.5) & (other_cover > cover)
                found = np.where(better, other, found)
                cover = np.where(better, other_cover, cover)
        return found

    def centres(self):
        return (self.i + 0.5) * self.pitch, (self.j + 0.5) * self.pitch

    def box_mean(self, values, half):
        """Each pixel's value averaged over the metal within half pixels either way, weighted by cover."""
        weighted = values * self.fraction
        weight = self.fraction.copy()
        for axis in (0, 1):
            total_value = weighted.copy()
            total_weight = weight.copy()
            for step in range(1, half + 1):
                for sign in (-1, 1):
                    if axis == 0:
                        other = self.find(self.i + sign * step, self.j)
                    else:
                        other = self.find(self.i, self.j + sign * step)
                    present = other >= 0
                    total_value[present] += weighted[other[present]]
                    total_weight[present] += weight[other[present]]
            weighted, weight = total_value, total_weight
        return weighted / np.maximum(weight, 1e-12)

    def neighbours(self, axis):
        """Pairs of pixel indexes side by side along x (axis 0) or y (axis 1)."""
        if axis == 0:
            other = self.find(self.i + 1, self.j)
        else:
            other = self.find(self.i, self.j + 1)
        mine = np.nonzero(other >= 0)[0]
        return mine, other[mine]


# Resistive network of one net

class Network:
    """The conductors and cuts of one net as a resistor grid, with terminals."""

    def __init__(self, name, shapes, dbu, pin=None):
        self.name = name
        self.dbu = dbu
        self.grids = {}
        self.offset = {}
        count = 0
        for conductor, (layer, sheet, thickness, limit, finest) in CONDUCTORS.items():
            region = shapes.get(conductor, db.Region())
            if region.is_empty():
                continue
            area = region.area()
            pitch = max(round(finest / dbu), math.ceil(math.sqrt(area / MAX_PIXELS_A_LAYER)))
            grid = Grid(conductor, region, pitch)
            self.grids[conductor] = grid
            self.offset[conductor] = count
            count += len(grid)
        if count == 0:
            raise WiringError(f"net {name} has no metal")
        self.size = count
        self.edges = []
        self.faces = {}
        self.cuts = {}
        self.cut_counts = {}

        # Add the faces between pixels of each conductor
        for conductor, grid in self.grids.items():
            sheet = CONDUCTORS[conductor][1]
            for axis in (0, 1):
                mine, other = grid.neighbours(axis)
                conductance = np.minimum(grid.fraction[mine], grid.fraction[other]) / sheet
                first = len(self.edges)
                self.edges.append((mine + self.offset[conductor], other + self.offset[conductor], conductance))
                self.faces[(conductor, axis)] = (first, mine, other)

        # Add each cut as nine samples across its area
        for cut, (layer, lower, upper, ohm, limit) in CUTS.items():
            region = shapes.get(cut, db.Region())
            if region.is_empty():
                continue
            if lower not in self.grids or upper not in self.grids:
                raise WiringError(f"net {name} has {cut} cuts without {lower} or {upper}")
            boxes = boxes_of(region)
            self.cut_counts[cut] = len(boxes)
            samples = (np.arange(3) + 0.5) / 3
            xs = boxes[:, 0:1] + (boxes[:, 2:3] - boxes[:, 0:1]) * np.repeat(samples, 3)[None, :]
            ys = boxes[:, 1:2] + (boxes[:, 3:4] - boxes[:, 1:2]) * np.tile(samples, 3)[None, :]
            below = self.grids[lower].at_solid(np.floor(xs).astype(np.int64).ravel(), np.floor(ys).astype(np.int64).ravel()).reshape(xs.shape)
            above = self.grids[upper].at_solid(np.floor(xs).astype(np.int64).ravel(), np.floor(ys).astype(np.int64).ravel()).reshape(xs.shape)
            good = (below >= 0) & (above >= 0)
            missing = ~good.any(axis=1)
            if missing.any():
                left, bottom = boxes[np.argmax(missing), :2]
                raise WiringError(f"net {name}: a {cut} cut at ({um(left, dbu):.2f}, {um(bottom, dbu):.2f}) um "
                                  f"does not meet both {lower} and {upper}")
            share = good / good.sum(axis=1, keepdims=True) / ohm
            cut_index, sample = np.nonzero(good)
            first = len(self.edges)
            self.edges.append((below[cut_index, sample] + self.offset[lower], above[cut_index, sample] + self.offset[upper],
                               share[cut_index, sample]))
            self.cuts[cut] = (first, cut_index, boxes)

        self.terminals = []
        self.fixed = np.zeros(0, dtype=np.int64)
        if pin is not None:
            self.fix(*pin)

    def where(self, node):
        """A node's conductor and place, as text."""
        if node >= self.size:
            node = self.terminals[node - self.size][1]
        for conductor, grid in self.grids.items():
            offset = self.offset[conductor]
            if offset <= node < offset + len(grid):
                x, y = grid.centres()
                index = node - offset
                return f"{conductor} ({x[index] * self.dbu:.2f}, {y[index] * self.dbu:.2f}) um"
        return "an unknown node"

    def node_at(self, conductor, x, y):
        """The node of conductor at (x, y) in dbu, or -1."""
        if conductor not in self.grids:
            return -1
        found = self.grids[conductor].at_solid(np.array([x]), np.array([y]))[0]
        return -1 if found < 0 else found + self.offset[conductor]

    def fix(self, conductor, box):
        """Holds every pixel of conductor inside box (dbu) at 0 V."""
        grid = self.grids.get(conductor)
        if grid is None:
            raise WiringError(f"net {self.name} has no {conductor} under its pin")
        x, y = grid.centres()
        inside = (x >= box.left) & (x <= box.right) & (y >= box.bottom) & (y <= box.top)
        if not inside.any():
            inside = grid.at(np.array([box.center().x]), np.array([box.center().y])) == np.arange(len(grid))
        if not inside.any():
            raise WiringError(f"net {self.name}: its pin at {box} covers no {conductor} pixel")
        self.fixed = np.nonzero(inside)[0] + self.offset[conductor]

    def terminal(self, conductor, x, y, ohm):
        """A new node joined to the conductor at (x, y) through ohm, or directly when ohm is 0. Returns its index."""
        node = self.node_at(conductor, x, y)
        if node < 0:
            raise WiringError(f"net {self.name}: a device contact at ({um(x, self.dbu):.2f}, {um(y, self.dbu):.2f}) um "
                              f"lies on no {conductor}")
        if ohm == 0:
            return node
        index = self.size + len(self.terminals)
        self.terminals.append((index, node, 1.0 / ohm))
        return index

    def area_terminal(self, conductor, region):
        """Pixels of conductor under region with their weights (fraction of the region's area)."""
        grid = self.grids.get(conductor)
        if grid is None:
            raise WiringError(f"net {self.name} has no {conductor} under a device")
        pitch = grid.pitch
        part = Grid("part", region, pitch)
        found = grid.find(part.i, part.j)
        keep = found >= 0
        if not keep.any():
            raise WiringError(f"net {self.name}: a device area lies on no {conductor}")
        weights = part.fraction[keep]
        return found[keep] + self.offset[conductor], weights / weights.sum()

    def assemble(self):
        """Factorises the network with the fixed nodes at 0 V."""
        total = self.size + len(self.terminals)
        first = [edge[0] for edge in self.edges] + [np.array([t[0] for t in self.terminals], dtype=np.int64)]
        second = [edge[1] for edge in self.edges] + [np.array([t[1] for t in self.terminals], dtype=np.int64)]
        values = [edge[2] for edge in self.edges] + [np.array([t[2] for t in self.terminals])]
        self.a = np.concatenate(first).astype(np.int64)
        self.b = np.concatenate(second).astype(np.int64)
        self.g = np.concatenate(values)
        if len(self.fixed) == 0:
            raise WiringError(f"net {self.name} has no fixed node")
        adjacency = sparse.coo_matrix((np.ones(len(self.a)), (self.a, self.b)), shape=(total, total))
        _, component = csgraph.connected_components(adjacency, directed=False)
        self.reached = np.isin(component, np.unique(component[self.fixed]))
        laplacian = sparse.coo_matrix(
            (np.concatenate([self.g, self.g, -self.g, -self.g]),
             (np.concatenate([self.a, self.b, self.a, self.b]), np.concatenate([self.a, self.b, self.b, self.a]))),
            shape=(total, total)).tocsc()
        free = np.ones(total, dtype=bool)
        free[self.fixed] = False
        free &= self.reached
        self.free = np.nonzero(free)[0]
        self.total = total
        self.solver = sparse_linalg.splu(laplacian[self.free][:, self.free].tocsc(), permc_spec="COLAMD")

    def solve(self, injection, what="a device"):
        """Node voltages for currents injected into the nodes (A, returned to the fixed nodes)."""
        stray = (injection != 0) & ~self.reached
        if stray.any():
            node = int(np.nonzero(stray)[0][0])
            raise WiringError(f"net {self.name}: {what} at {self.where(node)} has no metal path to the pin")
        voltage = np.zeros(self.total)
        voltage[self.free] = self.solver.solve(injection[self.free])
        return voltage

    # Currents
    def face_density(self, voltage):
        """Per conductor: current density (A per um of width) in each pixel, as (jx, jy)."""
        result = {}
        for conductor, grid in self.grids.items():
            sheet = CONDUCTORS[conductor][1]
            pitch_um = grid.pitch * self.dbu
            components = []
            for axis in (0, 1):
                first, mine, other = self.faces[(conductor, axis)]
                offset = self.offset[conductor]
                density = (voltage[mine + offset] - voltage[other + offset]) / (sheet * pitch_um)
                total = np.bincount(mine, weights=density, minlength=len(grid)) + np.bincount(other, weights=density, minlength=len(grid))
                count = np.bincount(mine, minlength=len(grid)) + np.bincount(other, minlength=len(grid))
                components.append(total / np.maximum(count, 1))
            result[conductor] = components
        return result

    def cut_currents(self, voltage):
        """Per cut layer: the current through each cut (A)."""
        result = {}
        for cut, (first, cut_index, boxes) in self.cuts.items():
            a, b, g = self.edges[first]
            current = (voltage[a] - voltage[b]) * g
            result[cut] = np.bincount(cut_index, weights=current, minlength=len(boxes))
        return result

    def path(self, voltage, current):
        """Current-weighted length (um), width (um), thickness (um) and centroid (um) of the flow."""
        length = 0.0
        square = 0.0
        thickness = 0.0
        centre = np.zeros(2)
        for conductor, grid in self.grids.items():
            sheet = CONDUCTORS[conductor][1]
            pitch_um = grid.pitch * self.dbu
            offset = self.offset[conductor]
            x, y = grid.centres()
            for axis in (0, 1):
                first, mine, other = self.faces[(conductor, axis)]
                g = self.edges[first][2]
                flow = np.abs(voltage[mine + offset] - voltage[other + offset]) * g
                part = flow.sum() * pitch_um
                length += part
                thickness += part * CONDUCTORS[conductor][2]
                square += np.sum(flow ** 2 / np.maximum(g * sheet, 1e-12))
                middle_x = (x[mine] + x[other]) / 2 * self.dbu
                middle_y = (y[mine] + y[other]) / 2 * self.dbu
                centre += np.array([np.sum(flow * middle_x), np.sum(flow * middle_y)]) * pitch_um
        length /= current
        if length <= 0:
            return 0.0, 1.0, 1.0, centre
        width = current * length * current / square if square > 0 else 1.0
        return length, width, thickness / (length * current), centre / (length * current)


# Loop inductance
#
# A bar's partial self inductance is Ruehli's closed form for a rectangular conductor
# ("Inductance Calculations in a Complex Integrated Circuit Environment", IBM Journal
# of Research and Development, 1972), and the mutual term is Grover's for two parallel
# filaments ("Inductance Calculations: Working Formulas and Tables"). Each group's flow
# from the pin is taken as one bar of its current-weighted length, width and thickness,
# and its mate on the other tank net as the return, at the distance between the two
# flows' centroids.

def bar_self(length, side):
    """Partial self inductance (H) of a straight bar, its width plus thickness given as side (um)."""
    return MU0_OVER_2PI * length * (math.log(2 * length / side) + 0.5 + 0.2235 * side / length)


def bar_mutual(length, spacing):
    """Partial mutual inductance (H) of two parallel bars of equal length, spacing apart (um)."""
    ratio = length / spacing
    return MU0_OVER_2PI * length * (math.log(ratio + math.sqrt(1 + ratio ** 2)) - math.sqrt(1 + 1 / ratio ** 2) + 1 / ratio)


def loop_inductance(length, width, thickness, spacing):
    """Loop inductance (H) of two parallel straps that carry a current out and back."""
    if length <= 0:
        return 0.0
    side = width + thickness
    spacing = max(spacing, side)
    return max(0.0, 2 * (bar_self(length, side) - bar_mutual(length, spacing)))


# Connectivity

class Layout:
    """The nets, labels and devices of a flat top cell."""

    def __init__(self, layout, cell, progress):
        self.layout = layout
        self.cell = cell
        self.dbu = layout.dbu
        self.progress = progress
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
        self.l2n = l2n

        def make(layer, name):
            index = layout.find_layer(*layer)
            if index is None:
                index = layout.layer(*layer)
            return l2n.make_layer(index, name)

        self.layers = {name: make(spec[0], name) for name, spec in CONDUCTORS.items()}
        self.layers.update({name: make(spec[0], name) for name, spec in CUTS.items()})
        for name, layer in (("activ", ACTIV), ("poly", GATPOLY), ("cont", CONT), ("mim", MIM), ("vmim", VMIM)):
            self.layers[name] = make(layer, name)
        sd = self.layers["activ"] - self.layers["poly"]
        l2n.register(sd, "sd")
        self.layers["sd"] = sd
        for name in list(CONDUCTORS) + ["poly", "sd", "mim"]:
            l2n.connect(self.layers[name])
        for cut, (layer, lower, upper, ohm, limit) in CUTS.items():
            l2n.connect(self.layers[lower], self.layers[cut])
            l2n.connect(self.layers[cut], self.layers[upper])
        l2n.connect(self.layers["TopMetal1"], self.layers["vmim"])
        l2n.connect(self.layers["vmim"], self.layers["mim"])
        for name in ("Metal1", "sd", "poly"):
            l2n.connect(self.layers["cont"], self.layers[name])
        l2n.extract_netlist()
        self.circuit = l2n.netlist().circuit_by_name(cell.name)
        if self.circuit is None:
            raise WiringError(f"no nets found in {cell.name}")

        self.labels = self.read_labels()
        self.region = {}
        for name, layer in (("activ", ACTIV), ("poly", GATPOLY), ("cont", CONT), ("psd", PSD), ("nwell", NWELL),
                            ("mim", MIM), ("vmim", VMIM)):
            self.region[name] = region_of(layout, cell, layer)
        self.islands = {}

    def read_labels(self):
        """{text: (conductor, point)} of the texts in the top cell on a conductor's layer number."""
        numbers = {spec[0][0]: name for name, spec in CONDUCTORS.items()}
        labels = {}
        for index in self.layout.layer_indexes():
            info = self.layout.get_info(index)
            if info.layer not in numbers:
                continue
            for shape in self.cell.shapes(index).each(db.Shapes.STexts):
                text = shape.text
                labels.setdefault(text.string, (numbers[info.layer], db.Point(text.x, text.y)))
        return labels

    def net(self, label):
        if label not in self.labels:
            raise WiringError(f"no label {label} in the top cell {self.cell.name}")
        conductor, point = self.labels[label]
        found = self.l2n.probe_net(self.layers[conductor], point)
        if found is None:
            raise WiringError(f"the label {label} lies on no {conductor} shape")
        return found

    def pin_box(self, label):
        """The pin shape (datatype 2) under the label, else a 1 um square around it."""
        conductor, point = self.labels[label]
        number = CONDUCTORS[conductor][0][0]
        index = self.layout.find_layer(number, 2)
        if index is not None:
            pins = db.Region(self.cell.shapes(index))
            for polygon in pins.each():
                if polygon.inside(point) or polygon.bbox().contains(point):
                    return conductor, polygon.bbox()
        half = round(0.5 / self.dbu)
        return conductor, db.Box(point.x - half, point.y - half, point.x + half, point.y + half)

    def shapes(self, net, name):
        return self.l2n.shapes_of_net(net, self.layers[name], True).merged()

    def island_of(self, polygon, name):
        """Index of the polygon of layer name (activ or nwell) that holds polygon, or -1."""
        if name not in self.islands:
            pieces = list(self.region[name].each())
            boxes = np.array([(p.bbox().left, p.bbox().bottom, p.bbox().right, p.bbox().top) for p in pieces]
                             or np.zeros((0, 4)), dtype=np.int64)
            self.islands[name] = (pieces, boxes)
        pieces, boxes = self.islands[name]
        box = polygon.bbox()
        near = np.nonzero((boxes[:, 0] <= box.left) & (boxes[:, 2] >= box.right)
                          & (boxes[:, 1] <= box.bottom) & (boxes[:, 3] >= box.top))[0]
        for index in near:
            if db.Region(pieces[index]).interacting(db.Region(polygon)).count():
                return int(index)
        return -1

    def net_at(self, name, region):
        """The net id of layer name at a point inside region, or None."""
        found = self.l2n.probe_net(self.layers[name], inner_point(next(region.each())))
        return found.cluster_id if found is not None else None

    def net_shapes(self, net):
        return {name: self.shapes(net, name) for name in list(CONDUCTORS) + list(CUTS)}


# Devices

class Devices:
    """MOS fingers with their source and drain strips, varactor gates and MIM plates."""

    def __init__(self, layout):
        self.layout = layout
        dbu = layout.dbu
        region = layout.region
        gates = region["activ"] & region["poly"]
        self.varactor_gates = (gates & region["nwell"]) - region["psd"]
        mos = gates - self.varactor_gates
        pmos = mos.interacting(region["nwell"]).interacting(region["psd"])
        self.fingers = []
        self.by_poly = {}

        # Strips and poly on each net
        self.strips = []
        self.poly = []
        for net in layout.circuit.each_net():
            for polygon in layout.shapes(net, "sd").each():
                self.strips.append((polygon, net.cluster_id))
            for polygon in layout.shapes(net, "poly").each():
                self.poly.append((polygon, net.cluster_id))
        strip_boxes = np.array([(p.bbox().left, p.bbox().bottom, p.bbox().right, p.bbox().top) for p, _ in self.strips]
                               or np.zeros((0, 4)), dtype=np.int64)
        poly_boxes = np.array([(p.bbox().left, p.bbox().bottom, p.bbox().right, p.bbox().top) for p, _ in self.poly]
                              or np.zeros((0, 4)), dtype=np.int64)
        pmos_keys = {(p.bbox().left, p.bbox().bottom) for p in pmos.each()}

        # Find each finger's two strips and its gate net
        for finger in mos.each():
            box = finger.bbox()
            near = np.nonzero((strip_boxes[:, 0] <= box.right + 1) & (strip_boxes[:, 2] >= box.left - 1)
                              & (strip_boxes[:, 1] <= box.top + 1) & (strip_boxes[:, 3] >= box.bottom - 1))[0]
            grown = db.Region(finger).sized(1)
            sides = []
            for index in near:
                shared = (grown & db.Region(self.strips[index][0])).area()
                if shared > 0:
                    sides.append((index, shared))
            over = np.nonzero((poly_boxes[:, 0] <= box.left) & (poly_boxes[:, 2] >= box.right)
                              & (poly_boxes[:, 1] <= box.bottom) & (poly_boxes[:, 3] >= box.top))[0]
            gate_net = gate_poly = None
            for index in over:
                if db.Region(self.poly[index][0]).interacting(db.Region(finger)).count():
                    gate_net, gate_poly = self.poly[index][1], int(index)
                    break
            kind = "pmos" if (box.left, box.bottom) in pmos_keys else "nmos"
            length = min(box.width(), box.height())
            if len(sides) != 2:
                # a finger at an active edge or a gate ring is no transistor for this estimate
                continue
            width = min(shared for _, shared in sides)
            self.fingers.append({
                "kind": kind, "strips": [index for index, _ in sides], "width": width * dbu, "length": length * dbu,
                "edges": [shared * dbu for _, shared in sides], "gate_net": gate_net, "area": finger.area() * dbu ** 2,
                "box": box})
            self.by_poly.setdefault(gate_poly, []).append(self.fingers[-1])
        layout.progress(f"{len(self.fingers)} MOS fingers, {self.varactor_gates.count()} varactor gates")

    def strip_net(self, index):
        return self.strips[index][1]


def assign_flow(devices, levels, current, blocked=()):
    """Current (A) of every MOS finger when current flows from the first level of nets to the last.

    levels holds sets of net ids in the order that the current passes them. Between two
    levels the current crosses fingers, directly or through unlabelled nets, and at each
    net it splits among the fingers that lead on, by their widths."""
    edges = {}
    for number, finger in enumerate(devices.fingers):
        a, b = (devices.strip_net(index) for index in finger["strips"])
        if a != b:
            edges.setdefault(a, []).append((number, b))
            edges.setdefault(b, []).append((number, a))
    if len(levels[0]) != 1:
        raise WiringError("a flow must start from one net")
    inflow = {next(iter(levels[0])): current}
    flow = {}
    fixed = set().union(*levels) | set(blocked)

    def reach(starts, ends):
        """Hops from starts over fingers, through nets on no level, up to ends."""
        distance = {net: 0 for net in starts}
        frontier = list(starts)
        while frontier:
            following = []
            for net in frontier:
                for _, other in edges.get(net, []):
                    if other in distance or (other in fixed and other not in ends):
                        continue
                    distance[other] = distance[net] + 1
                    if other not in ends:
                        following.append(other)
            frontier = following
        return distance

    for step in range(len(levels) - 1):
        sources, targets = levels[step], levels[step + 1]
        from_source = reach(sources, targets)
        to_target = reach(targets, sources)
        region = {net for net in from_source if net in to_target}

        def onward(net):
            ahead = [(number, other) for number, other in edges.get(net, [])
                     if other in targets or (other in region and from_source[other] > from_source[net]
                                             and to_target[other] <= to_target[net])]
            return ahead or [(number, other) for number, other in edges.get(net, [])
                             if other in region and to_target[other] < to_target[net]]

        # Pass the current on until it sits on the next level; every hop is either
        # away from the source without nearing the target's distance, or towards the target
        for _ in range(100 * len(devices.fingers) + 100):
            waiting = [net for net in region if net not in targets and inflow.get(net, 0) > 0]
            if not waiting:
                break
            net = min(waiting, key=from_source.get)
            arriving = inflow.pop(net)
            ahead = onward(net)
            if not ahead:
                raise WiringError(f"no transistor path carries the current onward from net {net}")
            total = sum(devices.fingers[number]["width"] for number, _ in ahead)
            for number, other in ahead:
                share = arriving * devices.fingers[number]["width"] / total
                flow[number] = flow.get(number, 0.0) + share
                devices.fingers[number]["downstream"] = other
                inflow[other] = inflow.get(other, 0.0) + share
        else:
            raise WiringError("the DC current did not settle on the next level of nets")
        for net in sources:
            if inflow.get(net, 0) > 0:
                raise WiringError(f"no transistor path carries the current onward from net {net}")
        if not any(inflow.get(net, 0) > 0 for net in targets):
            raise WiringError("the current reaches none of the nets " + ", ".join(str(net) for net in targets))
    return flow


def strip_currents(devices, flows):
    """Current (A) leaving each strip's net into the device, summed over every flow."""
    result = {}
    for flow in flows:
        for number, current in flow.items():
            finger = devices.fingers[number]
            downstream = finger["downstream"]
            for index in finger["strips"]:
                sign = -1.0 if devices.strip_net(index) == downstream else 1.0
                result[index] = result.get(index, 0.0) + sign * current
    return result


# Terminals on a net

def contacts_in(layout, region):
    return boxes_of(layout.region["cont"] & region)


def inject_contacts(network, layout, region, current, ohm, vector=None):
    """Spreads current over the contacts of region, each through its own resistance. Returns the injection."""
    boxes = contacts_in(layout, region)
    if len(boxes) == 0:
        raise WiringError(f"net {network.name}: a device terminal has no contact")
    nodes = [network.terminal("Metal1", (box[0] + box[2]) // 2, (box[1] + box[3]) // 2, ohm) for box in boxes]
    if vector is None:
        vector = {}
    for node in nodes:
        vector[node] = vector.get(node, 0.0) + current / len(nodes)
    return vector


def to_array(network, vector):
    array = np.zeros(network.size + len(network.terminals))
    for node, value in vector.items():
        array[node] += value
    return array


# Groups of tank capacitance on one tank net

def tank_groups(layout, devices, net, side, band_nets):
    """The groups of tank capacitance on net, each with its terminal regions and capacitance (F)."""
    dbu = layout.dbu
    groups = []

    # Varactor gates, one group per well; MOS gates, one group per active area
    combs = {}
    for index, (polygon, owner) in enumerate(devices.poly):
        if owner != net.cluster_id:
            continue
        shape = db.Region(polygon)
        varactor = devices.varactor_gates & shape
        if not varactor.is_empty():
            well = layout.island_of(next(varactor.each()), "nwell")
            entry = combs.setdefault(("varactor", well), {"region": db.Region(), "capacitance": 0.0, "kind": "varactor"})
            entry["region"].insert(polygon)
            entry["capacitance"] += varactor.area() * dbu ** 2 * VARACTOR_COX
            continue
        fingers = devices.by_poly.get(index, [])
        if fingers:
            kind = fingers[0]["kind"]
            island = layout.island_of(db.Polygon(fingers[0]["box"]), "activ")
            entry = combs.setdefault((kind, island), {"region": db.Region(), "capacitance": 0.0, "kind": kind})
            entry["region"].insert(polygon)
            entry["capacitance"] += sum(f["area"] for f in fingers) * EPSILON_OXIDE / MOS_FIGURES[kind][0] * 1e-12
    for entry in combs.values():
        if entry["kind"] == "varactor":
            groups.append({"kind": "varactor", "class": f"varactor_{side}", "terminal": ("poly", entry["region"]),
                           "capacitance": entry["capacitance"]})
        else:
            groups.append({"kind": "pair_gate", "class": f"{entry['kind']}_gate_{side}", "terminal": ("poly", entry["region"]),
                           "capacitance": entry["capacitance"]})

    # MIM plates: top plates on the net through Vmim, or bottom plates of Metal5 under MIM
    own = layout.shapes(net, "mim")
    for polygon in own.each():
        plate = db.Region(polygon)
        capacitance = plate.area() * dbu ** 2 * CMIM_F_PER_UM2 + plate.perimeter() * dbu * CMIM_F_PER_UM
        other = layout.net_at("Metal5", plate)
        groups.append({"kind": "band", "class": f"band{band_nets.get(other, '')}_{side}", "terminal": ("vmim", plate),
                       "capacitance": capacitance})
    for polygon in (layout.region["mim"] & layout.shapes(net, "Metal5")).each():
        plate = db.Region(polygon)
        if plate.interacting(own).count():
            continue
        capacitance = plate.area() * dbu ** 2 * CMIM_F_PER_UM2 + plate.perimeter() * dbu * CMIM_F_PER_UM
        other = layout.net_at("mim", plate)
        groups.append({"kind": "band", "class": f"band{band_nets.get(other, '')}_{side}", "terminal": ("metal5", plate),
                       "capacitance": capacitance})

    # Drains: the strips on the net beside MOS fingers, one group per active area
    islands = {}
    for finger in devices.fingers:
        nets = [devices.strip_net(index) for index in finger["strips"]]
        if nets.count(net.cluster_id) != 1:
            continue
        for index, edge in zip(finger["strips"], finger["edges"]):
            if devices.strip_net(index) != net.cluster_id:
                continue
            polygon = devices.strips[index][0]
            island = layout.island_of(polygon, "activ")
            entry = islands.setdefault((island, finger["kind"]), {"strips": {}, "edge": 0.0})
            entry["strips"][index] = polygon
            entry["edge"] += edge
    for (island, kind), entry in islands.items():
        region = db.Region()
        for polygon in entry["strips"].values():
            region.insert(polygon)
        _, bottom, gate = MOS_FIGURES[kind]
        capacitance = region.area() * dbu ** 2 * 1e-12 * bottom + entry["edge"] * 1e-6 * gate
        groups.append({"kind": "pair_drain", "class": f"{kind}_drain_{side}", "terminal": ("sd", region),
                       "capacitance": capacitance, "strips": sorted(entry["strips"])})
    return groups


def group_injection(network, layout, group):
    """The injection vector of one group for 1 A in all."""
    kind, region = group["terminal"]
    if kind == "poly":
        return inject_contacts(network, layout, region, 1.0, CONT_POLY_OHM)
    if kind == "sd":
        return inject_contacts(network, layout, region, 1.0, CONT_ACTIV_OHM)
    if kind == "vmim":
        boxes = boxes_of(layout.region["vmim"] & region)
        if len(boxes) == 0:
            raise WiringError(f"net {network.name}: a MIM plate has no Vmim cut")
        vector = {}
        for box in boxes:
            node = network.terminal("TopMetal1", (box[0] + box[2]) // 2, (box[1] + box[3]) // 2, 0)
            vector[node] = vector.get(node, 0.0) + 1.0 / len(boxes)
        return vector
    nodes, weights = network.area_terminal("Metal5", region)
    return {int(node): float(weight) for node, weight in zip(nodes, weights)}


def centroid(region, dbu):
    box = region.bbox()
    return np.array([box.center().x * dbu, box.center().y * dbu])


# Current density

class Density:
    """The worst current against its limit over metal pixels and cuts."""

    def __init__(self):
        self.worst = 0.0
        self.where = "nothing measured"
        self.count = 0
        self.places = []

    def add(self, network, components, what):
        """components: voltage solutions whose currents are summed as rms (orthogonal in phase or DC)."""
        dbu = network.dbu
        squares = None
        for voltage in components:
            densities = network.face_density(voltage)
            parts = {}
            for name, (jx, jy) in densities.items():
                grid = network.grids[name]
                half = max(1, round(SMOOTHING_UM / (grid.pitch * dbu)))
                parts[name] = grid.box_mean(jx, half) ** 2 + grid.box_mean(jy, half) ** 2
            squares = parts if squares is None else {name: squares[name] + parts[name] for name in parts}
        for conductor, square in squares.items():
            if len(square) == 0:
                continue
            # Edge pixels that metal covers under half are left out: their faces are slivers
            density = np.where(network.grids[conductor].fraction >= 0.5, np.sqrt(square) * 1e3, 0.0)
            index = int(np.argmax(density))
            limit = CONDUCTORS[conductor][3]
            grid = network.grids[conductor]
            x, y = grid.centres()
            self.count += len(density)
            if limit is None:
                if density[index] > 0:
                    self.record(math.inf, f"{what}: {conductor} carries {density[index]:.3g} mA/um at "
                                f"({x[index] * dbu:.2f}, {y[index] * dbu:.2f}) um and has no limit here")
                continue
            self.record(density[index] / limit, f"{what}: {conductor} {density[index]:.3g} mA/um against {limit} "
                        f"at ({x[index] * dbu:.2f}, {y[index] * dbu:.2f}) um")
        cut_squares = None
        for voltage in components:
            parts = {name: current ** 2 for name, current in network.cut_currents(voltage).items()}
            cut_squares = parts if cut_squares is None else {name: cut_squares[name] + parts[name] for name in parts}
        for cut, square in (cut_squares or {}).items():
            current = np.sqrt(square) * 1e3
            index = int(np.argmax(current))
            limit = CUTS[cut][4]
            boxes = network.cuts[cut][2]
            self.count += len(current)
            where = f"({boxes[index, 0] * dbu:.2f}, {boxes[index, 1] * dbu:.2f}) um"
            if limit is None:
                if current[index] > 0:
                    self.record(math.inf, f"{what}: {cut} carries {current[index]:.3g} mA a cut at {where} and has no limit here")
                continue
            self.record(current[index] / limit, f"{what}: {cut} {current[index]:.3g} mA a cut against {limit} at {where}")

    def record(self, ratio, where):
        self.places.append((ratio, where))
        if ratio >= self.worst:
            self.worst = ratio
            self.where = where


# The estimate

def estimate(gds_layout, cell, progress, coil_path, json_path=None):
    """Every wiring figure of the layout, as {name: value}."""
    dbu = gds_layout.dbu
    coil_henry, coil_ohm = read_coil(coil_path)
    progress(f"wiring: coil {coil_henry * 1e9:.4g} nH with {coil_ohm:.4g} ohm in series, from {coil_path}")
    progress("wiring: connecting the nets")
    layout = Layout(gds_layout, cell, progress)
    nets = {label: layout.net(label) for label in CHAIN_LABELS}
    ids = {label: net.cluster_id for label, net in nets.items()}
    if ids["tank_p"] == ids["tank_n"]:
        raise WiringError("tank_p and tank_n are one net")
    for label in ("vdd", "vss", "top", "tail_drain"):
        if ids[label] in (ids["tank_p"], ids["tank_n"]):
            raise WiringError(f"{label} is shorted to the tank")
    devices = Devices(layout)
    band_nets = band_bits(layout, devices)

    # DC flows: the tail from vdd through the pair to vss, the mirror leg from vdd to vss
    tail_flow = assign_flow(devices, [{ids["vdd"]}, {ids["tail_drain"]}, {ids["top"]}, {ids["tank_p"], ids["tank_n"]},
                                      {ids["vss"]}], TAIL_AMPERE)
    mirror_flow = assign_flow(devices, [{ids["vdd"]}, {ids["vss"]}], MIRROR_AMPERE,
                              blocked=[ids[label] for label in ("tail_drain", "top", "tank_p", "tank_n")])
    progress(f"wiring: tail flow through {len(tail_flow)} fingers, mirror flow through {len(mirror_flow)} fingers")
    dc = strip_currents(devices, [tail_flow, mirror_flow])
    density = Density()

    # Tank nets: resistance, inductance paths and currents
    omega7 = 2 * math.pi * CODE7_HZ
    omega_rf = 2 * math.pi * RF_HZ
    sides = {}
    for side, label in (("p", "tank_p"), ("n", "tank_n")):
        net = nets[label]
        progress(f"wiring: {label}: building the network")
        network = Network(label, layout.net_shapes(net), dbu, pin=layout.pin_box(label))
        groups = tank_groups(layout, devices, net, side, band_nets)
        for kind in GROUP_KINDS:
            if not any(group["kind"] == kind for group in groups):
                raise WiringError(f"{label}: no {kind.replace('_', ' ')} group found")
        vectors = [group_injection(network, layout, group) for group in groups]
        dc_vector = {}
        for group in groups:
            if group["kind"] != "pair_drain":
                continue
            for index in group["strips"]:
                if index in dc:
                    inject_contacts(network, layout, db.Region(devices.strips[index][0]), dc[index], CONT_ACTIV_OHM, dc_vector)
        network.assemble()
        progress(f"wiring: {label}: {network.size} pixels, {len(network.terminals)} contacts, {len(groups)} groups")

        # Contacts on a Metal1 island that only poly or active joins to the rest carry nothing
        stranded = 0
        for number, (group, vector) in enumerate(zip(groups, vectors)):
            kept = {node: value for node, value in vector.items() if network.reached[node]}
            if not kept:
                raise WiringError(f"{label}: the {group['class']} group at {network.where(next(iter(vector)))} "
                                  "has no metal path to the pin")
            stranded += len(vector) - len(kept)
            total = sum(kept.values())
            vectors[number] = {node: value / total for node, value in kept.items()}
        if stranded:
            progress(f"wiring: {label}: {stranded} device contacts have no metal path to the pin and are left out")

        # Solve each group alone for 1 A
        solutions = []
        for group, vector in zip(groups, vectors):
            injection = to_array(network, vector)
            voltage = network.solve(injection, f"the {group['class']} group")
            group["r_alone"] = float(injection @ voltage)
            group["path"] = network.path(voltage, 1.0)
            solutions.append((injection, voltage))

        # Load every group at once at code 7, one volt on the tank net
        loaded = sum(omega7 * group["capacitance"] * voltage for group, (_, voltage) in zip(groups, solutions))
        loss = 0.0
        for group, (injection, _) in zip(groups, solutions):
            current = omega7 * group["capacitance"]
            group["r_share"] = float(injection @ loaded) / current
            loss += group["r_share"] * current ** 2
        sides[side] = {"label": label, "groups": groups, "loss": loss}

        # RF currents at the highest frequency and largest swing, and the pair's DC and switching current
        swing = SWING_PEAK_SIDE_V / math.sqrt(2)
        capacitive = sum(omega_rf * group["capacitance"] * swing * voltage for group, (_, voltage) in zip(groups, solutions))
        pair_ac = np.zeros_like(capacitive)
        drains = [(group, voltage) for group, (_, voltage) in zip(groups, solutions) if group["kind"] == "pair_drain"]
        for kind in ("nmos", "pmos"):
            edge = sum(g["capacitance"] for g, _ in drains if g["class"].startswith(kind))
            for group, voltage in drains:
                if group["class"].startswith(kind) and edge > 0:
                    pair_ac += TAIL_AMPERE / 2 * group["capacitance"] / edge * voltage
        components = [capacitive, pair_ac]
        if dc_vector:
            injection = to_array(network, dc_vector)
            components.append(network.solve(injection))
        density.add(network, components, label)

    # Pair the groups of the two sides and estimate each loop's inductance
    for group in sides["p"]["groups"]:
        mates = [other for other in sides["n"]["groups"] if other["kind"] == group["kind"]]
        if not mates:
            raise WiringError(f"tank_n has no {group['kind']} group to pair with tank_p's")
        mirror = min(mates, key=lambda other: abs(other["capacitance"] - group["capacitance"]) / group["capacitance"]
                     + np.linalg.norm(other["path"][3] - group["path"][3]) * 1e-6)
        group["mate"] = mirror
    worst_inductance = 0.0
    worst_group = None
    for side in ("p", "n"):
        for group in sides[side]["groups"]:
            mate = group.get("mate")
            if mate is None:
                mates = [other for other in sides["p"]["groups"] if other.get("mate") is group]
                mate = mates[0] if mates else min((o for o in sides["p"]["groups"] if o["kind"] == group["kind"]),
                                                  key=lambda other: np.linalg.norm(other["path"][3] - group["path"][3]))
            length_a, width_a, thick_a, centre_a = group["path"]
            length_b, width_b, thick_b, centre_b = mate["path"]
            length = (length_a + length_b) / 2
            spacing = float(np.linalg.norm(centre_a - centre_b))
            # The loop's inductance is shared by its two sides
            group["inductance"] = loop_inductance(length, (width_a + width_b) / 2, (thick_a + thick_b) / 2, spacing) / 2
            group["spacing"] = spacing
            loop = 2 * group["inductance"]
            if loop > worst_inductance:
                worst_inductance = loop
                worst_group = group

    # DC nets of the tail and the pair's sources
    for label in ("vdd", "tail_drain", "top", "vss"):
        net = nets[label]
        network = Network(label, layout.net_shapes(net), dbu)
        vector = {}
        strips = [index for index in dc if devices.strip_net(index) == net.cluster_id]
        if not strips:
            raise WiringError(f"no DC current found on {label}")
        for index in strips:
            if dc[index] != 0:
                inject_contacts(network, layout, db.Region(devices.strips[index][0]), dc[index], CONT_ACTIV_OHM, vector)
        if not vector:
            progress(f"wiring: {label} passes its current within one active strip")
            continue
        if label in ("vdd", "vss"):
            network.fix(*layout.pin_box(label))
        else:
            # A net inside the chain is held at its largest sink; its currents balance
            sink = min(vector, key=lambda node: vector[node])
            network.fixed = np.array([sink if sink < network.size else network.terminals[sink - network.size][1]])
        network.assemble()
        progress(f"wiring: {label}: {network.size} pixels, {len(vector)} contacts carry "
                 f"{sum(abs(v) for v in vector.values()) * 1e3:.2f} mA in and out")
        density.add(network, [network.solve(to_array(network, vector))], label)

    # Figures
    coil_loss = coil_ohm / (omega7 * coil_henry) ** 2
    added = (sides["p"]["loss"] + sides["n"]["loss"]) / 4
    for side in ("p", "n"):
        for group in sides[side]["groups"]:
            progress(f"wiring: {sides[side]['label']} {group['class']}: C {group['capacitance'] * 1e15:.1f} fF, "
                     f"R {group['r_alone']:.3g} ohm alone, {group['r_share']:.3g} ohm loaded, "
                     f"path {group['path'][0]:.0f} um, L {group['inductance'] * 1e12:.1f} pH")
    for kind in ("varactor", "band", "pair_drain", "pair_gate"):
        part = sum(g["r_share"] * (omega7 * g["capacitance"]) ** 2 for s in sides.values() for g in s["groups"] if g["kind"] == kind) / 4
        progress(f"wiring: {kind.replace('_', ' ')} groups add {part * 1e3:.3f} mS")
    for ratio, where in sorted(density.places, key=lambda place: -place[0])[:8]:
        progress(f"wiring: current {ratio:.2f} of the limit, {where}")
    progress(f"wiring: worst loop {worst_group['class']} {2 * worst_group['inductance'] * 1e12:.1f} pH; "
             f"worst current {density.where}")
    figures = {
        "wiring_loss_ms": round(float(added) * 1e3, 4),
        "wiring_loss_pct": round(float(added / coil_loss) * 100, 2),
        "wiring_r_worst_ohm": round(float(max(g["r_alone"] for s in sides.values() for g in s["groups"])), 3),
        "strap_inductance_ph": round(float(worst_inductance) * 1e12, 2),
        "strap_inductance_pct": round(float(worst_inductance / coil_henry) * 100, 3),
        "current_density_ratio": round(float(density.worst), 3),
    }
    for name, value in figures.items():
        if not math.isfinite(value) and name != "current_density_ratio":
            raise WiringError(f"{name} is not a number")

    if json_path:
        record = {"figures": figures, "code7_hz": CODE7_HZ, "groups": [
            {"net": sides[side]["label"], "kind": group["kind"], "class": group["class"],
             "capacitance_f": group["capacitance"], "r_alone_ohm": group["r_alone"], "r_loaded_ohm": group["r_share"],
             "inductance_h": group["inductance"], "path_um": group["path"][0]}
            for side in ("p", "n") for group in sides[side]["groups"]],
            "current_density_worst": density.where}
        Path(json_path).parent.mkdir(parents=True, exist_ok=True)
        Path(json_path).write_text(json.dumps(record, indent=1))
        progress(f"wiring: per-group figures written to {json_path}")
    return figures


def band_bits(layout, devices):
    """{net id: bit} of the nets on a band switch whose gate is a band pin."""
    bits = {}
    for bit, label in enumerate(BAND_LABELS):
        if label not in layout.labels:
            continue
        gate = layout.net(label).cluster_id
        for finger in devices.fingers:
            if finger["gate_net"] == gate:
                for index in finger["strips"]:
                    bits[devices.strip_net(index)] = 1 << bit
    return bits
