import heapq
from dataclasses import dataclass, field

from culvert_grid import BuildError

NODES = ("B", "A")

# a route that cuts a strap costs this many pitches more, so routes keep to dummies and their own node
CUT_COST = 4.0
# among exits of equal length, the one nearest the middle of the side wins
MIDDLE_COST = 1e-3
ATTEMPTS = 12


@dataclass
class Route:
    """A node's routing tree in the gaps between tiles.

    Lines are the gap lines between tiles: line i in x runs between columns i - 1 and i, line j in y between
    rows j - 1 and j. Edges join neighbouring crossings of these lines ("up" and "right" from (i, j)), and the
    exit runs from (i, 1) through the dummy row to the bottom edge. A tap is a strap of the node, where the
    tree ends at the strap's middle.
    """

    node: str
    exit: int
    edges: set = field(default_factory=set)
    taps: list = field(default_factory=list)

    @property
    def crossings(self):
        found = {(self.exit, 1)}
        for kind, i, j in self.edges:
            found |= {(i, j), (i, j + 1) if kind == "up" else (i + 1, j)}
        for _, end in self.taps:
            found.add(end)
        return found

    def length(self):
        """Length in pitches above the dummy row: whole edges and half an edge to each tap."""
        return len(self.edges) + 0.5 * len(self.taps)


def find_joins(tiles):
    joins = set()
    for (column, row), tile in tiles.items():
        if tile.dummy:
            continue
        right = tiles.get((column + 1, row))
        if right is not None and not right.dummy and right.top == tile.top:
            joins.add(("h", column, row))
        above = tiles.get((column, row + 1))
        if above is not None and not above.dummy and above.top == tile.top:
            joins.add(("v", column, row))
    return joins


def join_between(column, row, dx, dy):
    """The strap, drawn or not, from a tile to its neighbour one step away."""
    if dy == 0:
        return ("h", min(column, column + dx), row)
    return ("v", column, min(row, row + dy))


def strap_edge(join):
    """The gap edge on which a strap's middle lies."""
    kind, column, row = join
    return ("up", column + 1, row) if kind == "h" else ("right", column, row + 1)


def edge_ends(edge):
    kind, i, j = edge
    return ((i, j), (i, j + 1)) if kind == "up" else ((i, j), (i + 1, j))


def crossed_strap(edge):
    """The strap that a route along this edge would cut."""
    kind, i, j = edge
    return ("h", i - 1, j) if kind == "up" else ("v", i, j - 1)


def pieces(tiles, joins, node):
    """The node's tiles grouped by the straps that join them."""
    members = sorted(key for key, tile in tiles.items() if not tile.dummy and tile.top == node)
    parent = {key: key for key in members}

    def root(key):
        while parent[key] != key:
            parent[key] = parent[parent[key]]
            key = parent[key]
        return key

    for kind, column, row in joins:
        first = (column, row)
        second = (column + 1, row) if kind == "h" else (column, row + 1)
        if first in parent and second in parent:
            parent[root(first)] = root(second)
    groups = {}
    for key in members:
        groups.setdefault(root(key), set()).add(key)
    return sorted(groups.values(), key=min)


def route_array(tiles, full, blocked=frozenset()):
    """Routes of node B and node A that leave every node in one piece, and the straps that remain.

    No route runs along a blocked edge, where something else crosses the gap.

    Node B is routed first, so that it takes the shortest way out; where that leaves node A no way, node A
    goes first.
    """
    joins = find_joins(tiles)
    failure = None
    for order in (NODES, NODES[::-1]):
        forbidden = set()
        for _ in range(ATTEMPTS):
            try:
                routes = {}
                for node in order:
                    others = set()
                    for other in routes.values():
                        others |= other.crossings
                    routes[node] = _route_node(tiles, joins, full, node, others, forbidden, blocked)
            except BuildError as error:
                failure = failure or error
                break
            cut = _cut_straps(routes.values(), joins)
            kept = joins - cut
            split = [node for node in NODES if len(_joined(tiles, kept, routes[node])) > 1]
            if not split:
                return [routes[node] for node in NODES], kept
            forbidden |= {strap for strap in cut if tiles[strap[1], strap[2]].top in split}
        else:
            failure = failure or BuildError(
                f"node {' and node '.join(split)} cannot be joined in one piece by routes in the gaps without "
                f"cutting the straps that hold it together, after {ATTEMPTS} attempts")
    raise failure


def _cut_straps(routes, joins):
    cut = set()
    for route in routes:
        cut |= {crossed_strap(edge) for edge in route.edges} & joins
    return cut


def _joined(tiles, joins, route):
    """Pieces of the route's node once the route's taps join them."""
    found = pieces(tiles, joins, route.node)
    tapped = [index for index, group in enumerate(found)
              if any((join[1], join[2]) in group for join, _ in route.taps)]
    merged = set().union(*(found[index] for index in tapped)) if tapped else set()
    rest = [group for index, group in enumerate(found) if index not in tapped]
    return ([merged] if merged else []) + rest


def _neighbours(point):
    i, j = point
    return {(i, j), (i + 1, j), (i - 1, j), (i, j + 1), (i, j - 1)}


def _route_node(tiles, joins, full, node, others, forbidden, blocked_edges):
    """A tree from the bottom edge to a strap of every piece of the node, clear of the other node's routes."""
    groups = pieces(tiles, joins, node)
    if not groups:
        raise BuildError(f"node {node} has no units")
    piece_of = {}
    for join in sorted(joins):
        key = (join[1], join[2])
        if tiles[key].top == node:
            piece_of[join] = next(index for index, group in enumerate(groups) if key in group)
    lonely = [group for index, group in enumerate(groups) if index not in piece_of.values()]
    if lonely:
        column, row = min(lonely[0])
        raise BuildError(f"a unit of node {node} at column {column}, row {row} has no neighbour of its node, "
                         "so no route can reach it")

    # the other node's crossings and their neighbours stay free, so the two nodes never run side by side
    blocked = set()
    for point in others:
        blocked |= _neighbours(point)
    middle = full / 2

    def open_point(point):
        i, j = point
        return 1 <= i <= full - 1 and 1 <= j <= full - 1 and point not in blocked

    route = Route(node, exit=None)
    reached = set()
    tree = set()
    while len(reached) < len(groups):
        # the tree grows from the bottom edge, then from its own crossings, so that its shield stays in one piece
        if route.exit is None:
            start = [(1 + MIDDLE_COST * abs(i - middle), (i, 1), ("exit", i)) for i in range(1, full)
                     if open_point((i, 1))]
        else:
            start = [(0.0, point, None) for point in sorted(tree)]
        # a strap that the tree ends on or has cut can be neither crossed nor reached again
        crossed = {crossed_strap(edge) for edge in route.edges}
        goals = {}
        for join, index in piece_of.items():
            if index not in reached and join not in crossed:
                for end in edge_ends(strap_edge(join)):
                    goals.setdefault(end, join)
        path = _search(start, goals, joins, forbidden | {join for join, _ in route.taps}, open_point,
                       blocked_edges)
        if path is None:
            column, row = min(next(group for index, group in enumerate(groups) if index not in reached))
            raise BuildError(f"no free gap leads to the node {node} piece at column {column}, row {row}")

        for step in path:
            if step[0] == "exit":
                route.exit = step[1]
                tree.add((step[1], 1))
            elif step[0] == "goal":
                if (step[1], step[2]) not in route.taps:
                    route.taps.append((step[1], step[2]))
                tree.add(step[2])
            else:
                route.edges.add(step)
                tree |= set(edge_ends(step))
        reached.add(piece_of[path[-1][1]])
    return route


def _search(start, goals, joins, forbidden, open_point, blocked_edges):
    """Cheapest path of steps from the start points to a goal crossing, ending with the goal's strap."""
    order = 0
    queue = []
    for cost, point, how in start:
        order += 1
        heapq.heappush(queue, (cost, order, point, [how] if how else []))

    done = set()
    while queue:
        cost, _, point, path = heapq.heappop(queue)
        if point in done:
            continue
        done.add(point)
        if point in goals:
            return path + [("goal", goals[point], point)]
        i, j = point
        for edge in (("up", i, j), ("up", i, j - 1), ("right", i, j), ("right", i - 1, j)):
            first, second = edge_ends(edge)
            other = second if first == point else first
            strap = crossed_strap(edge)
            if not open_point(other) or other in done or strap in forbidden or edge in blocked_edges:
                continue
            order += 1
            step = 1.0 + (CUT_COST if strap in joins else 0.0)
            heapq.heappush(queue, (cost + step, order, other, path + [edge]))
    return None
