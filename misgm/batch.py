"""Operating points and figures of many sized pairs at once"""

import math
from dataclasses import dataclass
from types import SimpleNamespace

import numpy as np

from . import allowance, bias, equations, kit, lut, netlist, pair, reference
from .pair import BAND, BENCH_LOAD, FREQUENCY, SEGMENTED, SOURCE_OHM, width

ROLES = ("cg", "cascode", "boost", "cg_replica", "cascode_replica", "boost_replica")
NAMES = {"cg": "XM1P", "cascode": "XM3P", "boost": "XM5P", "cg_replica": "XMR1", "cascode_replica": "XMR3",
         "boost_replica": "XMR5"}

# Passes of the vectorised root search, which halves its bracket at worst every other pass
ROOT_PASSES = 200

# Half widths of the bracket tried first about the previous pass's root: volts, and a share of a current
NEAR_VOLTS = 2e-3
NEAR_SHARE = 1e-3

# The feeds settle as in sizing.operating_point
FEED_TOLERANCE = 1e-6



@dataclass
class Request:
    """One operating point to solve: a sizes dict at a corner, with optional mismatch offsets and feed factors, and
    whether its figures are wanted."""

    sizes: dict
    corner: object
    offsets: dict = None
    factors: dict = None
    figures: bool = False


def stacks(library):
    """Stacked tables of the library's batches, by the tables and lengths that each reads.

    The library holds every table it has read, so a table's id stays its own while the library lives.
    """
    return library.cache.setdefault("batch stacks", {})


def tables_of(library, keys):
    """The library's table for each (model, corner, temperature[, finger width]), each read once."""
    found = {key: library.table(*key) for key in set(keys)}
    return [found[key] for key in keys]


def locate(axis, value):
    """Cell starts and fractions on one axis, as Table.current and multilinear find them."""
    start = np.minimum(np.maximum(np.searchsorted(axis, value, side="right") - 1, 0), len(axis) - 2)
    low, high = axis[start], axis[start + 1]
    return start, np.minimum(np.maximum((value - low) / (high - low), 0.0), 1.0)


class Currents:
    """Drain current per um at many points, each from its own table and length, by the trilinear sum of
    Table.current on the log current cut at the length."""

    def __init__(self, pairs, stacks):
        keys, cuts, index = {}, [], []
        for table, length in pairs:
            key = (id(table), length)
            if key not in keys:
                table.check(length, *(table.axes[name][0] for name in ("vgs", "vds", "vsb")))
                table.current(length, *(table.axes[name][0] for name in ("vgs", "vds", "vsb")))
                keys[key] = len(cuts)
                cuts.append(table.slices[length])
            index.append(keys[key])
        first = pairs[0][0]
        self.axes = [np.asarray(first.grid[position]) for position in (1, 2, 3)]
        for table, _ in {id(table): (table, None) for table, _ in pairs}.values():
            if any(not np.array_equal(np.asarray(table.grid[position]), axis)
                   for position, axis in zip((1, 2, 3), self.axes)):
                raise lut.LutError(f"{table.path} does not share the sweeps of {first.path}")
        key = ("currents", *keys)
        if key not in stacks:
            stacks[key] = np.stack(cuts)
        stacked = stacks[key]
        self.flat = stacked.ravel()
        self.strides = [stride // stacked.itemsize for stride in stacked.strides]
        self.base = np.asarray(index) * self.strides[0]
        self.corners = [i * self.strides[1] + j * self.strides[2] + k * self.strides[3]
                        for i in (0, 1) for j in (0, 1) for k in (0, 1)]

    def __call__(self, where, vgs, vds, vsb):
        place, weights = self.base[where], []
        for axis, value, stride in zip(self.axes, (vgs, vds, vsb), self.strides[1:]):
            start, fraction = locate(axis, value)
            place = place + start * stride
            weights.append((1 - fraction, fraction))
        total, corner = 0.0, 0
        for i in (0, 1):
            for j in (0, 1):
                pair_weight = weights[0][i] * weights[1][j]
                for k in (0, 1):
                    total = total + pair_weight * weights[2][k] * self.flat.take(place + self.corners[corner])
                    corner += 1
        return np.exp(total)


class Values:
    """Every stored quantity and gamma of a device at many points, as Table.device gives them at one."""

    def __init__(self, tables, sections, stacked):
        keys, stacks, gammas, logged, index = {}, [], [], [], []
        for table, section in zip(tables, sections):
            key = (id(table), section["l"])
            if key not in keys:
                keys[key] = len(stacks)
                logged.append([table.logged[name] for name in lut.STORED])
                table.check(section["l"], *(table.axes[name][0] for name in ("vgs", "vds", "vsb")))
                stacks.append(cached(table, "stack", section["l"]))
                gammas.append(cached(table, "gamma", section["l"]))
            index.append(keys[key])
        first = tables[0]
        self.tables, self.first = tables, first
        self.axes = [np.asarray(first.grid[position]) for position in (1, 2, 3)]
        self.noise_axes = [np.asarray(first.noise_grid[position]) for position in (1, 2, 3)]
        key = ("values", *keys)
        if key not in stacked:
            stacked[key] = (np.stack(stacks), np.stack(gammas))
        (self.stacks, self.gammas), self.index = stacked[key], np.asarray(index)
        self.logged = np.array(logged)

        # Move the junctions from the table's diffusions to each device's own
        widths = np.array([section["w"] * section["nf"] for section in sections])
        own = [netlist.diffusion(section["w"], section["nf"]) for section in sections]
        per_um = [{name: value / (table.meta["w"] * table.meta["nf"])
                   for name, value in netlist.diffusion(table.meta["w"], table.meta["nf"]).items()} for table in tables]
        self.width = widths
        self.junction = {name: np.array([mine[name] - theirs[name] * total for mine, theirs, total
                                         in zip(own, per_um, widths)]) for name in ("as", "ps", "ad", "pd")}

    def __call__(self, vgs, vds, vsb):
        found = trilinear(self.stacks, self.index, self.axes, (vgs, vds, vsb))
        found = np.where(self.logged[self.index].T, np.exp(found), found)
        values = dict(zip(lut.STORED, found))
        values["gamma"] = trilinear(self.gammas, self.index, self.noise_axes, (vgs, vds, vsb))[0]
        scaled = {name: value * self.width if name in lut.PER_UM else value for name, value in values.items()}
        for name, side, area, perimeter in (("csb", "source", "as", "ps"), ("cdb", "drain", "ad", "pd")):
            scaled[name] = scaled[name] + (values[f"cj_{side}_area"] * self.junction[area]
                                           + values[f"cj_{side}_perimeter"] * self.junction[perimeter])
        return scaled


def cached(table, name, length):
    """A table's stack or gamma grid cut at a length, kept on the table for the next batch."""
    cuts = table.__dict__.setdefault("batch_cuts", {})
    if (name, length) not in cuts:
        if name == "stack":
            cuts[name, length] = cut(table.stack, table.grid[0], length)
        else:
            cuts[name, length] = cut(table.gamma_grid[np.newaxis], table.noise_grid[0], length)
    return cuts[name, length]


def cut(stack, lengths, length):
    """A stack of arrays linear in length, taken at one length."""
    start, fraction = locate(np.asarray(lengths), np.asarray(length, dtype=float))
    return (1 - fraction) * stack[:, start] + fraction * stack[:, start + 1]


def trilinear(stacks, index, axes, point):
    """Every array of each point's stack at its point, linear between the nodes on each axis."""
    starts, weights = [], []
    for axis, value in zip(axes, point):
        start, fraction = locate(axis, value)
        starts.append(start)
        weights.append((1 - fraction, fraction))
    total = 0.0
    for i in (0, 1):
        for j in (0, 1):
            for k in (0, 1):
                cell = stacks[index, :, starts[0] + i, starts[1] + j, starts[2] + k]
                total = total + (weights[0][i] * weights[1][j] * weights[2][k])[:, None] * cell
    return total.T


class Roots:
    """Roots of rising or falling functions of many points on their brackets, to the tolerance of brentq's best."""

    def __init__(self, solved):
        self.solved = solved

    def __call__(self, function, where, low, high, what, guess=None, spread=0.0, xtol=pair.ROOT_XTOL,
                 rtol=pair.ROOT_RTOL):
        """The root of function(x, where) for the points where, or NaN with the point marked failed.

        Where a guess is given, a bracket of its spread either side is tried first: the function is monotonic, so a
        root inside it is the root of the whole bracket, and far fewer passes find it.
        """
        count = len(where)
        root, below, above = np.full(count, np.nan), np.full(count, np.nan), np.full(count, np.nan)
        low, high = np.array(low, dtype=float), np.array(high, dtype=float)
        if guess is not None:
            near_low, near_high = np.maximum(low, guess - spread), np.minimum(high, guess + spread)
            near = np.flatnonzero(~np.isnan(guess) & (near_low < near_high))
            if len(near):
                found_low, found_high = function(near_low[near], where[near]), function(near_high[near], where[near])
                inside = found_low * found_high <= 0
                chosen = near[inside]
                low[chosen], high[chosen] = near_low[chosen], near_high[chosen]
                below[chosen], above[chosen] = found_low[inside], found_high[inside]
        rest = np.flatnonzero(np.isnan(below))
        if len(rest):
            below[rest], above[rest] = function(low[rest], where[rest]), function(high[rest], where[rest])
        bad = below * above > 0
        for position in np.flatnonzero(bad):
            point = where[position]
            self.solved.fail(point, pair.PairError(
                f"{what} has no solution from {low[position]:.3f} to {high[position]:.3f} at "
                f"{self.solved.corner_name(point)} {self.solved.temps[point]:g} C"))
        root[below == 0] = low[below == 0]
        root[above == 0] = high[above == 0]
        live = ~bad & (below != 0) & (above != 0)
        a, b, fa, fb = low[live], high[live], below[live], above[live]
        places = np.flatnonzero(live)
        for _ in range(ROOT_PASSES):
            if not len(places):
                break

            # Step by the Illinois false position, and halve where it leaves the bracket
            with np.errstate(divide="ignore", invalid="ignore"):
                guess = b - fb * (b - a) / (fb - fa)
            outside = ~((guess > np.minimum(a, b)) & (guess < np.maximum(a, b)))
            guess[outside] = 0.5 * (a + b)[outside]
            value = function(guess, where[places])
            crossed = value * fb < 0
            a, fa = np.where(crossed, b, a), np.where(crossed, fb, fa / 2)
            b, fb = guess, value
            done = (value == 0) | (np.abs(b - a) <= xtol + rtol * np.abs(b))
            root[places[done]] = b[done]
            keep = ~done
            a, b, fa, fb, places = a[keep], b[keep], fa[keep], fb[keep], places[keep]
        for position in places:
            self.solved.fail(where[position], pair.PairError(f"{what} did not converge in {ROOT_PASSES} passes"))
        return root


class Solved:
    """Operating points of a batch of requests: node voltages, device values and supply currents as arrays, and the
    first error of each point."""

    def __init__(self, requests, library, context):
        self.requests, self.library, self.context = requests, library, context
        self.size = len(requests)
        self.errors = [None] * self.size
        self.temps = np.array([float(request.corner.temp) for request in requests])
        self.vdd = np.array([float(request.corner.vdd) for request in requests])

    def corner_name(self, point):
        return self.requests[point].corner.name

    def fail(self, point, error):
        if self.errors[point] is None:
            self.errors[point] = error

    def failed(self):
        return np.array([error is not None for error in self.errors])


def offset(requests, role):
    """(threshold volts, current fraction) arrays of a role's offsets."""
    found = np.array([(request.offsets or {}).get(role, (0.0, 0.0)) for request in requests], dtype=float)
    return found[:, 0], found[:, 1]


def factor(requests, name):
    return np.array([(request.factors or {}).get(name, 0.0) for request in requests], dtype=float)


class Drains:
    """Drain currents of the pair's roles at many points, held to each table's sweep as Solver.drain holds them."""

    def __init__(self, requests, library):
        self.currents, self.widths, self.offsets, self.axes, self.tables, self.limits = {}, {}, {}, {}, {}, {}
        for role in ROLES:
            tables = tables_of(library, [(request.sizes[role]["model"], request.corner.name, request.corner.temp)
                                         for request in requests])
            self.tables[role] = tables
            self.currents[role] = Currents([(table, request.sizes[role]["l"])
                                            for table, request in zip(tables, requests)], stacks(library))
            self.widths[role] = np.array([width(request.sizes[role]) for request in requests])
            threshold, fraction = offset(requests, role)
            self.offsets[role] = (threshold if np.any(threshold) else None, fraction if np.any(fraction) else None)
            self.axes[role] = {name: tables[0].axes[name] for name in ("vgs", "vds", "vsb")}
            self.limits[role] = [(self.axes[role][name][0], self.axes[role][name][-1]) for name in ("vgs", "vds", "vsb")]
            for table in {id(table): table for table in tables}.values():
                if any(not np.array_equal(table.axes[name], self.axes[role][name]) for name in ("vgs", "vds", "vsb")):
                    raise lut.LutError(f"{table.path} does not share the sweeps of {tables[0].path}")

    def __call__(self, role, where, vgs, vds, vsb=0.0):
        axes, (threshold, fraction) = self.limits[role], self.offsets[role]
        if threshold is not None:
            vgs = vgs - threshold[where]
        vsb = np.broadcast_to(vsb, np.shape(vgs))
        clamped = [np.minimum(np.maximum(value, low), high) for value, (low, high) in zip((vgs, vds, vsb), axes)]
        found = self.currents[role](where, *clamped) * self.widths[role][where]
        return found if fraction is None else found * (1 + fraction[where])

    def top(self, role, name):
        return self.axes[role][name][-1]


def resistances(requests, library, context, role, layout=None):
    """A resistor of each request at its corner, moved by its offset's fraction."""
    found = []
    for request in requests:
        section = request.sizes[role]
        pieces = kit.segments(section["l"]) if role in SEGMENTED else 1
        share = (request.offsets or {}).get(role, (0.0, 0.0))[1]
        found.append(library.resistance(section["model"], section["l"], request.corner.name, request.corner.temp,
                                        pieces) * (1 + share))
    return np.array(found)


class Feeds:
    """The bias block's feeds at many points: the parts that the pair leaves alone from each block's cached base, and
    the CG and boost copies at the pair's node voltages."""

    def __init__(self, requests, library, context, solved):
        self.requests = requests
        count = len(requests)
        self.current, self.distribution, self.vgs_d, self.vsg = (np.zeros(count) for _ in range(4))
        self.gcas, self.cascode, self.overhead = (np.zeros(count) for _ in range(3))
        self.bases = [None] * count
        blocks = {}
        for request in requests:
            if id(request.sizes) not in blocks:
                blocks[id(request.sizes)] = context.block(request.sizes)
        self.blocks = [blocks[id(request.sizes)] for request in requests]
        for point, (request, block) in enumerate(zip(requests, self.blocks)):
            corner = request.corner
            try:
                base = block.base(corner.name, corner.temp, corner.vdd, request.factors or {})
            except lut.LutError as error:
                solved.fail(point, bias.BiasError(f"the bias block at {corner.name} {corner.temp:g} C: {error}"))
                continue
            except (bias.BiasError, reference.ReferenceModelError) as error:
                solved.fail(point, error)
                continue
            here, current, distribution, vgs_d, cascode, gcas, pullup = base
            self.bases[point] = base
            self.current[point], self.distribution[point], self.vgs_d[point] = current, distribution, vgs_d
            self.vsg[point], self.gcas[point], self.cascode[point] = here.vsg_mirror, gcas, cascode
            self.overhead[point] = current * (1 + here.unit / here.current) + distribution + cascode + pullup
        self.factor_cg, self.factor_boost = factor(requests, "cg"), factor(requests, "boost")

        # Each copy reads its own table at its own and its diode's length
        self.copies = {}
        for role, master in (("cg_feed", "reference_mirror"), ("boost_sink", "reference_unit")):
            tables = tables_of(library, [(request.sizes[role]["model"], request.corner.name, request.corner.temp,
                                          request.sizes[role]["w"]) for request in requests])
            ratio = np.array([width(request.sizes[role]) / width(request.sizes[master]) for request in requests])
            self.copies[role] = (Currents([(table, request.sizes[role]["l"]) for table, request in zip(tables, requests)],
                                          stacks(library)),
                                 Currents([(table, request.sizes[master]["l"]) for table, request in zip(tables, requests)],
                                          stacks(library)),
                                 ratio, tables[0].axes["vds"])

    def copy(self, role, where, vgs, vds):
        own, diode, ratio, axis = self.copies[role]
        clamp = np.clip(vds, axis[0], axis[-1])
        return own(where, vgs, clamp, np.zeros(len(where))) / diode(where, vgs, vgs, np.zeros(len(where))) * ratio[where]

    def at(self, where, vdd, ibcg=None, ibbst=None):
        """(CG feed, boost feed) at the pair's gate nodes, else at each copy's diode voltage."""
        vsg, vgs_d = self.vsg[where], self.vgs_d[where]
        ibcg = vdd - vsg if ibcg is None else ibcg
        ibbst = vgs_d if ibbst is None else ibbst
        cg = self.current[where] * self.copy("cg_feed", where, vsg, vdd - ibcg) * (1 + self.factor_cg[where])
        boost = self.distribution[where] * self.copy("boost_sink", where, vgs_d, ibbst) * (1 + self.factor_boost[where])
        return cg, boost


def solve(requests, library, context):
    """The operating points of many requests, each fed by its bias block, as sizing.operating_point solves one."""
    solved = Solved(requests, library, context)
    context.judged += len(requests)
    drains = Drains(requests, library)
    roots = Roots(solved)
    feeds = Feeds(requests, library, context, solved)
    layouts = [context.wiring(request.sizes) for request in requests]
    r_in = resistances(requests, library, context, "input") + np.array([layout.r_input for layout in layouts])
    r_source = r_in + np.array([layout.r_series for layout in layouts])
    r_load = resistances(requests, library, context, "load")
    r_degeneration = resistances(requests, library, context, "cg_degeneration")
    vdd = solved.vdd

    # Iterate the pair and its feeds until the feeds' drain voltages settle, each point on its own
    state = {name: np.full(solved.size, np.nan) for name in STATE}
    live = np.flatnonzero(~solved.failed())
    nodes = None
    for _ in range(equations.PASSES):
        if not len(live):
            break
        cg, boost = feeds.at(live, vdd[live], *(nodes if nodes is not None else (None, None)))
        found = solve_pair(drains, roots, solved, live, cg, boost, feeds.gcas[live], vdd[live], r_in[live],
                           r_source[live], r_load[live], r_degeneration[live],
                           {name: values[live] for name, values in state.items()})
        for name, values in found.items():
            state[name][live] = values
        state["feed_cg"][live], state["feed_boost"][live] = cg, boost
        ibcg, ibbst = found["gate_cg"], vdd[live] - found["vsg_boost"]
        failed = solved.failed()[live]
        if nodes is not None:
            settled = (np.abs(ibcg - nodes[0]) < FEED_TOLERANCE) & (np.abs(ibbst - nodes[1]) < FEED_TOLERANCE)
        else:
            settled = np.zeros(len(live), bool)
        keep = ~settled & ~failed
        live, nodes = live[keep], (ibcg[keep], ibbst[keep])
    for point in live:
        solved.fail(point, equations.EquationError(
            f"the pair and its bias block did not settle to {equations.TOLERANCE:g} within {equations.PASSES} passes"))

    # Read every device at its terminals
    solved.state, solved.feeds = state, feeds
    solved.r_in, solved.r_load = r_in, r_load
    solved.supply = 2 * state["current_cg"] + state["feed_cg"] + state["feed_boost"] + feeds.overhead
    good = np.flatnonzero(~solved.failed())
    solved.devices = devices(requests, library, solved, state, good)
    return solved


STATE = ("gate_cg", "x_rep", "source_cg", "vsg_boost", "current_cg", "x", "current_boost", "current_cascode", "out",
         "source", "gate_cas", "feed_cg", "feed_boost")


def solve_pair(drains, roots, solved, where, current_rep, boost_feed, gate_cas, vdd, r_in, r_source, r_load,
               r_degeneration, previous):
    """One pass of Solver.solve at the points where, for their feeds, starting each root from the previous pass."""
    count = len(where)
    source_cg = current_rep * r_degeneration

    def diode(role, current, source, guess, chosen=None):
        def balance(vgs, at):
            mine = np.searchsorted(where, at)
            return np.log(drains(role, at, vgs, vgs, source[mine]) / current[mine])
        chosen = np.arange(count) if chosen is None else chosen
        top = drains.top(role, "vgs")
        return roots(balance, where[chosen], np.full(len(chosen), 0.06), top - source[chosen], f"the {role} diode",
                     guess[chosen], NEAR_VOLTS)

    # Settle the CG replica under its cascode, whose source is the replica's drain
    # A later pass starts from the last pass's replica drain, which the loop then settles to the same tolerance.
    x_rep = previous["x_rep"].copy()
    cold = np.flatnonzero(np.isnan(x_rep))
    if len(cold):
        x_rep[cold] = gate_cas[cold] - diode("cascode_replica", current_rep, gate_cas / 2, np.full(count, np.nan), cold)
    gate_cg = x_rep.copy()
    last_gate = previous["gate_cg"].copy()
    open_points = np.arange(count)
    for _ in range(equations.PASSES):
        open_points = open_points[~np.isnan(gate_cg[open_points])]
        if not len(open_points):
            break
        at = where[open_points]
        before = (gate_cg[open_points].copy(), x_rep[open_points].copy())
        rep, source, cas, drain_x = (current_rep[open_points], source_cg[open_points], gate_cas[open_points],
                                     x_rep[open_points])

        def replica(vgs, points, rep=rep, source=source, drain_x=drain_x, at=at):
            mine = np.searchsorted(at, points)
            return np.log(drains("cg_replica", points, vgs, np.maximum(drain_x[mine] - source[mine], 1e-3),
                                 source[mine]) / rep[mine])
        gate = source + roots(replica, at, np.full(len(at), 0.06), drains.top("cg_replica", "vgs") - source,
                              "the CG replica", last_gate[open_points] - source, NEAR_VOLTS)

        def cascode(vgs, points, rep=rep, cas=cas, gate=gate, at=at):
            mine = np.searchsorted(at, points)
            return np.log(drains("cascode_replica", points, vgs, gate[mine] - cas[mine] + vgs, cas[mine] - vgs) / rep[mine])
        x_new = cas - roots(cascode, at, np.full(len(at), 0.06), cas - source - 1e-3, "the CG replica's cascode",
                            cas - drain_x, NEAR_VOLTS)
        last_gate[open_points] = gate
        gate_cg[open_points], x_rep[open_points] = gate, x_new
        settled = ((np.abs(gate - before[0]) <= equations.TOLERANCE * np.maximum(np.abs(gate), 1e-30))
                   & (np.abs(x_new - before[1]) <= equations.TOLERANCE * np.maximum(np.abs(x_new), 1e-30)))
        open_points = open_points[~settled]
    for position in open_points:
        if not np.isnan(gate_cg[position]):
            solved.fail(where[position], equations.EquationError(
                f"the CG replica under its cascode did not settle to {equations.TOLERANCE:g} within "
                f"{equations.PASSES} passes"))
    vsg_boost = diode("boost_replica", boost_feed, np.zeros(count), previous["vsg_boost"])

    # Solve the CG current that the cascode carries, less the boost's share
    vds_axis = drains.axes["cg"]["vds"]
    last_vds = previous["x"] - previous["source"]

    def cg_drain(current, at):
        mine = np.searchsorted(where, at)
        source = current * r_source[mine]
        low = np.full(len(at), vds_axis[0])
        high = np.minimum(vds_axis[-1], vdd[mine] - source)
        gate = gate_cg[mine]

        def balance(vds, points):
            inner = np.searchsorted(at, points)
            return np.log(drains("cg", points, gate[inner] - source[inner], vds, source[inner]) / current[inner])
        below, above = balance(low, at), balance(high, at)
        drain = np.where(below >= 0, source + low, np.where(above <= 0, source + high, np.nan))
        middle = np.flatnonzero(np.isnan(drain))
        if len(middle):
            vds = roots(balance, at[middle], low[middle], high[middle], "the CG drain", last_vds[mine[middle]],
                        NEAR_VOLTS)
            last_vds[mine[middle]] = np.where(np.isnan(vds), last_vds[mine[middle]], vds)
            drain[middle] = source[middle] + vds
        return drain

    def cascode_balance(current, at):
        mine = np.searchsorted(where, at)
        x_node = cg_drain(current, at)
        current_cascode = current - drains("boost", at, vsg_boost[mine], vdd[mine] - x_node)
        out = vdd[mine] - current_cascode * r_load[mine]
        return drains("cascode", at, gate_cas[mine] - x_node, out - x_node, x_node) - current_cascode

    fine = np.flatnonzero(~np.isnan(gate_cg) & ~np.isnan(vsg_boost))
    at = where[fine]
    highest = np.minimum(drains("cg", at, gate_cg[fine], np.full(len(at), vds_axis[-1]), 0.0),
                         gate_cg[fine] / r_source[fine])
    current_cg = np.full(count, np.nan)
    guess = previous["current_cg"][fine]
    current_cg[fine] = roots(cascode_balance, at, np.full(len(at), 1e-9), highest, "the CG current", guess,
                             NEAR_SHARE * guess)
    x_node = np.full(count, np.nan)
    fine = fine[~np.isnan(current_cg[fine])]
    x_node[fine] = cg_drain(current_cg[fine], where[fine])
    current_boost = drains("boost", where, vsg_boost, vdd - x_node)
    current_cascode = current_cg - current_boost
    for position in np.flatnonzero(current_cascode <= 0):
        point = where[position]
        solved.fail(point, pair.PairError(f"the boost carries all of the CG current at {solved.corner_name(point)} "
                                          f"{solved.temps[point]:g} C"))
    return {"gate_cg": gate_cg, "x_rep": x_rep, "source_cg": source_cg, "vsg_boost": vsg_boost,
            "current_cg": current_cg, "x": x_node, "current_boost": current_boost,
            "current_cascode": current_cascode, "out": vdd - current_cascode * r_load,
            "source": current_cg * r_source, "gate_cas": gate_cas}


def terminals(state, vdd):
    """(current, VGS, VDS, VSB) of every role, as Solver.solve puts its devices."""
    s = state
    return {"cg": (s["current_cg"], s["gate_cg"] - s["source"], s["x"] - s["source"], s["source"]),
            "cascode": (s["current_cascode"], s["gate_cas"] - s["x"], s["out"] - s["x"], s["x"]),
            "boost": (s["current_boost"], s["vsg_boost"], vdd - s["x"], np.zeros_like(vdd)),
            "cg_replica": (s["feed_cg"], s["gate_cg"] - s["source_cg"], s["x_rep"] - s["source_cg"], s["source_cg"]),
            "cascode_replica": (s["feed_cg"], s["gate_cas"] - s["x_rep"], s["gate_cg"] - s["x_rep"], s["x_rep"]),
            "boost_replica": (s["feed_boost"], s["vsg_boost"], s["vsg_boost"], np.zeros_like(vdd))}


def devices(requests, library, solved, state, good):
    """{role: {current, vgs, vds, vsb, values}} arrays of the points good; values are NaN elsewhere."""
    found = {}
    vdd = solved.vdd
    for role, (current, vgs, vds, vsb) in terminals(state, vdd).items():
        entry = {"current": current, "vgs": vgs, "vds": vds, "vsb": vsb, "values": {}}
        found[role] = entry
        if not len(good):
            continue
        tables = tables_of(library, [(requests[point].sizes[role]["model"], requests[point].corner.name,
                                      requests[point].corner.temp) for point in good])
        axis = tables[0].axes["vds"]
        points = (vgs[good], np.maximum(vds[good], axis[0]), vsb[good])

        # Refuse a point off the table, as Table.check does
        outside = np.zeros(len(good), bool)
        for name, value in zip(("vgs", "vds", "vsb"), points):
            values = tables[0].axes[name]
            off = ~((values[0] - 1e-9 <= value) & (value <= values[-1] + 1e-9))
            for position in np.flatnonzero(off & ~outside):
                unit = "V"
                solved.fail(good[position], lut.LutError(
                    f"{tables[position].model}: {name} = {value[position]:g} {unit} is outside the table "
                    f"({values[0]:g} to {values[-1]:g} {unit}) in {tables[position].path}"))
            outside |= off
        read = Values(tables, [requests[point].sizes[role] for point in good], stacks(library))(*points)
        entry["values"] = {name: np.full(solved.size, np.nan) for name in read}
        for name, value in read.items():
            entry["values"][name][good] = value
    return found


def margins(solved, role):
    """VDS - VDSAT of a role at every point."""
    entry = solved.devices[role]
    return entry["vds"] - entry["values"]["vdsat"] if entry["values"] else np.full(solved.size, np.nan)


def operating_point(solved, point):
    """The OperatingPoint of one solved point, as sizing.operating_point gives it."""
    if solved.errors[point] is not None:
        raise solved.errors[point]
    request, state = solved.requests[point], solved.state
    vdd = solved.vdd[point]
    nodes = {"vdd": vdd, "rfin": state["current_cg"][point] * solved.r_in[point], "gcg": state["gate_cg"][point],
             "x": state["x"][point], "gcas": state["gate_cas"][point], "out": state["out"][point],
             "ibcg": state["gate_cg"][point], "ibbst": vdd - state["vsg_boost"][point],
             "scg": state["source_cg"][point], "xr": state["x_rep"][point]}
    found = {}
    for role in ROLES:
        entry = solved.devices[role]
        values = {name: float(value[point]) for name, value in entry["values"].items()}
        found[role] = pair.Device(NAMES[role], role, float(entry["current"][point]), float(entry["vgs"][point]),
                                  float(entry["vds"][point]), float(entry["vsb"][point]), values)
    op = pair.OperatingPoint(request.corner.name, request.corner.temp, vdd, {key: float(value) for key, value in
                                                                            nodes.items()},
                             found, float(solved.supply[point]))
    feeds = solved.feeds
    base = feeds.bases[point]
    here = base[0]
    op.feeds = bias.Feeds(float(state["feed_cg"][point]), float(state["feed_boost"][point]), base[4], base[5],
                          float(feeds.overhead[point]), base[1], base[2], base[6],
                          {"gn": here.vgs_unit, "gp": vdd - here.vsg_mirror, "src": here.drop, "gd": base[3],
                           "ibcas": base[5]})
    return op


# Figures of the nodal model, every point and frequency at once

def halves(solved, points):
    """A half of each point as arrays, with the names of equations.Half, and its layout."""
    requests, library = solved.requests, solved.library
    layouts = [solved.context.wiring(requests[point].sizes) for point in points]
    kelvin = solved.temps[points] + equations.KELVIN
    mos = {}
    for role in ("cg", "cascode", "boost"):
        values = {name: value[points] for name, value in solved.devices[role]["values"].items()}
        sid = values["gamma"] * 4 * equations.BOLTZMANN * kelvin * values["gm"]
        mos[role] = SimpleNamespace(gm=values["gm"], gmb=values["gmb"], gds=values["gds"], cgs=values["cgs"],
                                    cgd=values["cgd"], cgb=np.maximum(0.0, values["cgg"] - values["cgs"] - values["cgd"]),
                                    cdb=values["cdb"], csb=values["csb"], sid=sid, csg=values["csg"], csd=values["csd"],
                                    cdg=values["cdg"], cds=values["cds"])

    def resistor(role):
        return np.array([library.resistance(requests[point].sizes[role]["model"], requests[point].sizes[role]["l"],
                                            requests[point].corner.name, requests[point].corner.temp)
                         for point in points])

    def capacitor(role):
        found = []
        for point in points:
            section, corner = requests[point].sizes[role], requests[point].corner
            found.append(section["units"] * library.capacitance(section["model"], section["w"], section["l"],
                                                                corner.name, corner.temp))
        return np.array(found)

    nets = [tuple((net, relation, target) for net, relation, target, _ in layout.capacitances) for layout in layouts]
    if len(set(nets)) > 1:
        raise allowance.AllowanceError("the points of a batch hold different wiring nets")
    farads = np.array([[value for *_, value in layout.capacitances] for layout in layouts]).reshape(len(points), -1)
    gate = resistor("gate_bias")
    half = SimpleNamespace(cg=mos["cg"], cascode=mos["cascode"], boost=mos["boost"],
                           r_in=resistor("input") + np.array([layout.r_input for layout in layouts]),
                           r_load=resistor("load"), c_load=np.full(len(points), BENCH_LOAD), c_ccc=capacitor("ccc"),
                           c_cc=capacitor("cc"), r_gate_cg=gate, r_gate_cascode=gate, kelvin=kelvin,
                           r_series=np.array([layout.r_series for layout in layouts]), l_int=0.0, r_int=0.0, c_x=0.0,
                           r_gcg=np.array([layout.r_gcg for layout in layouts]),
                           r_gcas=np.array([layout.r_gcas for layout in layouts]),
                           wiring=tuple((net, relation, target, farads[:, position])
                                        for position, (net, relation, target) in enumerate(nets[0] if nets else ())))
    return half, layouts


def shape_of(half):
    """A scalar pair of the same nodes as a batch of halves, for its node numbering."""
    flags = {name: float(np.all(getattr(half, name) > 0)) for name in ("r_series", "r_gcg", "r_gcas")}
    for name in flags:
        values = getattr(half, name)
        if np.any(values > 0) and not np.all(values > 0):
            raise allowance.AllowanceError(f"the points of a batch differ in whether they have {name}")
    return SimpleNamespace(half=SimpleNamespace(l_int=0.0, **flags))


def figures(solved, points):
    """{s11, gain, flatness, nf, excess, shares, zin} arrays of the points, as pair.figures gives one."""
    points = np.asarray(points, dtype=int)
    half, _ = halves(solved, points)
    layout = shape_of(half)
    structure = SimpleNamespace(half=layout.half)
    structure.nodes = []
    names = ["g1", "x", "g3", "o"] + [name for name, flag in (("s", layout.half.r_series), ("gi", layout.half.r_gcg),
                                                             ("ci", layout.half.r_gcas)) if flag]
    structure.nodes = [f"{name}_{side}" for side in equations.SIDES for name in names]
    structure.node = lambda name, side: equations.Pair.node(structure, name, side)
    view = SimpleNamespace(half=half, node=structure.node, nodes=structure.nodes)

    # Build every frequency's system: the band and the noise frequency
    frequencies = np.append(BAND, FREQUENCY)
    omega = 2 * np.pi * frequencies[:, None]
    admittances, sources, noises = equations.Pair.elements(view, omega)
    size = 2 + len(structure.nodes)
    count = len(points)
    matrix = np.zeros((len(frequencies), count, size, size), complex)
    for a, b, y in admittances:
        y = np.broadcast_to(y, (len(frequencies), count))
        for i, j, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
            if i is not None and j is not None:
                matrix[:, :, i, j] += sign * y
    for out_plus, out_minus, in_plus, in_minus, g in sources:
        g = np.broadcast_to(g, (len(frequencies), count))
        for i, j, sign in ((out_plus, in_plus, 1), (out_plus, in_minus, -1), (out_minus, in_plus, -1),
                           (out_minus, in_minus, 1)):
            if i is not None and j is not None:
                matrix[:, :, i, j] += sign * g

    # Reduce by the balun as Pair.solve does, and solve for the 1 V source
    tie = np.zeros((size, size - 1), complex)
    tie[0, 0], tie[1, 0] = 1, -1
    tie[2:, 1:] = np.eye(size - 2)
    reduced = matrix @ tie
    root = math.sqrt(2)
    balun = (reduced[:, :, 0] - reduced[:, :, 1]) / root
    balun[:, :, 0] += root / SOURCE_OHM
    system = np.concatenate([balun[:, :, None, :], reduced[:, :, 2:, :]], axis=2)
    right = np.zeros((len(frequencies), count, size - 1), complex)
    right[:, :, 0] = 1.0 / SOURCE_OHM
    unknown = np.linalg.solve(system, right[..., None])[..., 0]
    voltages = unknown @ tie.T
    pin_current = np.einsum("fnj,fnj->fn", matrix[:, :, 0, :], voltages)
    output_p, output_n = structure.node("o", "p"), structure.node("o", "n")
    output = voltages[:, :, output_p] - voltages[:, :, output_n]
    impedance = voltages[:, :, 0] / pin_current
    gains = 20 * np.log10(np.abs(output / (voltages[:, :, 0] - voltages[:, :, 1])))
    band = len(BAND)
    reflection = (impedance[:band] - SOURCE_OHM) / (impedance[:band] + SOURCE_OHM)
    with np.errstate(divide="ignore"):
        s11 = np.max(20 * np.log10(np.abs(reflection)), axis=0)

    # Take every noise source to the output through one transposed solve at the noise frequency
    pick = np.zeros(size, complex)
    pick[output_p], pick[output_n] = 1, -1
    adjoint = np.linalg.solve(np.swapaxes(system[-1], 1, 2), np.broadcast_to(tie.T @ pick, (count, size - 1))[..., None])
    adjoint = adjoint[..., 0]
    reference_power = 4 * equations.BOLTZMANN * equations.SOURCE_KELVIN * SOURCE_OHM * np.abs(output[-1]) ** 2
    shares = {}
    for a, b, density, label in noises:
        current = np.zeros(size)
        if a is not None:
            current[a] -= 1
        if b is not None:
            current[b] += 1
        injected = np.concatenate([[(current[0] - current[1]) / root], current[2:]])
        response = adjoint @ injected
        density = np.broadcast_to(density, (len(frequencies), count))[-1]
        shares[label] = shares.get(label, 0.0) + np.abs(response) ** 2 * density / reference_power
    excess = sum(shares.values())
    return {"s11": s11, "gain": gains[-1], "flatness": gains[:band].max(axis=0) - gains[:band].min(axis=0),
            "nf": 10 * np.log10(1 + excess), "excess": excess, "shares": shares, "zin": impedance[-1]}
