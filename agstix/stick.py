"""The stick step: devices folded into fingers and gate columns ordered so that neighbours share diffusion.

The gap check below finds the least number of diffusion breaks with its own exhaustive search.
It shares no code with the ordering, so that one fault cannot pass a bad order.
"""

from collections import Counter, defaultdict
from dataclasses import replace

from .circuit import MODELS, Circuit, Finger, Stick
from .errors import AgstixError

ROWS = ("p", "n")

# states the least-break search may visit before it gives up
SEARCH_LIMIT = 500_000


class StickError(AgstixError):
    pass


class TooLarge(StickError):
    """A device wider than the kit allows, which a lower drive may bring within range."""


# folding

def preferred_fingers(totals, template) -> int:
    """The least finger count at which every (row, total width) fits its row, made even when above one."""
    counts = []
    for row, total in totals:
        if total <= 0:
            raise StickError(f"a {row.upper()} width of {total} nm cannot be folded")
        counts.append(-(-total // template.max_finger(row)))
    fingers = max(counts)

    # An even count puts the output on shared inner drains.
    if fingers > 1 and fingers % 2:
        fingers += 1
    return fingers


def finger_width(total_nm: int, fingers: int, grid: int) -> int:
    """One finger of a total split into equal fingers, rounded to the nearest grid step (halves up)."""
    if fingers < 1 or grid < 1 or total_nm <= 0:
        raise StickError(f"{total_nm} nm cannot be split into {fingers} fingers on a {grid} nm grid")
    return (2 * total_nm + fingers * grid) // (2 * fingers * grid) * grid


def check_finger(width_nm: int, row: str, template) -> int:
    """Refuse a finger that is off the grid, narrower than Act.a or wider than its row holds."""
    least, most = template.min_finger(), template.max_finger(row)
    if width_nm % template.grid:
        raise StickError(f"a {row.upper()} finger of {width_nm} nm is not a whole multiple of the {template.grid} nm grid")
    if width_nm < least:
        raise StickError(f"a {row.upper()} finger of {width_nm} nm is narrower than the kit's minimum of {least} nm (Act.a)")
    if width_nm > most:
        raise StickError(f"a {row.upper()} finger of {width_nm} nm is wider than the {most} nm that the {row.upper()} row holds")
    return width_nm


def _checked_devices(circuit: Circuit):
    if not circuit.devices:
        raise StickError(f"{circuit.name} has no devices to fold")
    names = set()
    for device in circuit.devices:
        if device.name in names:
            raise StickError(f"{circuit.name}: device {device.name} appears twice")
        names.add(device.name)
        if device.model not in MODELS:
            raise StickError(f"{device.name}: model {device.model} is neither {' nor '.join(MODELS)}")
        if not isinstance(device.fingers, int) or device.fingers < 1:
            raise StickError(f"{device.name}: finger count {device.fingers!r} is not a whole number of at least 1")
        if not isinstance(device.w, int) or device.w <= 0:
            raise StickError(f"{device.name}: width {device.w!r} is not a positive whole number of nanometres")


def fold(circuit: Circuit, template, counts: dict | None = None) -> Circuit:
    """Each device's total width split into equal fingers on the grid, as few as the rows hold.

    Every device on one gate net gets the same count, so that each gate column holds one P and one
    N finger. `counts` sets the count of a gate net instead; its fingers must still fit their rows.
    """
    _checked_devices(circuit)
    counts = dict(counts or {})
    gates = {device.gate for device in circuit.devices}
    for gate, count in counts.items():
        if gate not in gates:
            raise StickError(f"{circuit.name}: a finger count is given for {gate}, which is no gate net of the cell")
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise StickError(f"{circuit.name}: the finger count {count!r} of gate net {gate} is not a whole number of at least 1")
    given = set(counts)
    for device in circuit.devices:
        if device.fingers != 1:
            raise StickError(f"{device.name} is folded already ({device.fingers} fingers); give its total width as one device")

    # every finger carries contacts on both sides, since no dogbone diffusion is drawn
    rules = template.rules
    contacted = rules.nm("Cnt.a") + 2 * rules.nm("Cnt.c")

    # The kit's finger count is checked on every gate before any finger is cut, against the device
    # that needs the most fingers first, so that the refusal names the device that set the count.
    def need(device):
        return -(-device.w // template.max_finger(device.row))

    for gate in dict.fromkeys(device.gate for device in circuit.devices):
        members = [device for device in circuit.devices if device.gate == gate]
        if gate not in counts:
            counts[gate] = preferred_fingers([(device.row, device.w) for device in members], template)
        fingers = counts[gate]
        for device in sorted(members, key=need, reverse=True):
            kit = rules.device(device.model)
            if fingers <= kit.max_fingers:
                continue
            if gate in given:
                raise StickError(f"{circuit.name}: the finger count {fingers} of gate net {gate} is more than the "
                                 f"{kit.max_fingers} that the kit allows a {device.model}")
            raise TooLarge(f"{circuit.name}: {device.name} ({device.w} nm in {fingers} fingers): "
                           f"more than the {kit.max_fingers} fingers that the kit allows a {device.model}")

    folded = []
    for device in circuit.devices:
        fingers = counts[device.gate]
        where = f"{circuit.name}: {device.name} ({device.w} nm in {fingers} fingers)"
        try:
            width = check_finger(finger_width(device.w, fingers, template.grid), device.row, template)
        except StickError as error:
            raise StickError(f"{where}: {error}") from None
        if width < contacted:
            raise StickError(f"{where}: a finger of {width} nm is narrower than the {contacted} nm that holds a contact "
                             "(Cnt.a and Cnt.c on both sides)")

        # the kit's range for one finger
        kit = rules.device(device.model)
        if not kit.min_width <= width <= kit.max_width:
            raise StickError(f"{where}: a finger of {width / 1000:g} um is outside the kit's range for {device.model}, "
                             f"{kit.min_width / 1000:g} um to {kit.max_width / 1000:g} um")
        folded.append(replace(device, w=width * fingers, fingers=fingers))
    return replace(circuit, devices=tuple(folded))


def finger_widths(circuit: Circuit, template) -> dict:
    """The finger widths of each device of a folded circuit, checked against the grid and the rows."""
    _checked_devices(circuit)
    grid = template.grid
    widths = {}
    for device in circuit.devices:
        width, rest = divmod(device.w, device.fingers)
        if rest or width % grid:
            raise StickError(f"{device.name}: {device.w} nm does not split into {device.fingers} equal fingers on the {grid} nm grid")
        low, high = template.min_finger(), template.max_finger(device.row)
        if not low <= width <= high:
            raise StickError(f"{device.name}: a finger of {width} nm is outside the {device.row.upper()} row's {low} to {high} nm")
        widths[device.name] = [width] * device.fingers
    return widths


# ordering

def _unoriented(circuit, folding, row):
    fingers = []
    for device in circuit.devices:
        if device.row != row:
            continue
        if device.name not in folding:
            raise StickError(f"the folding has no fingers for {device.name}")
        for width in folding[device.name]:
            fingers.append(Finger(device.name, device.gate, device.drain, device.source, width, device.l))
    return fingers


def _supplies(circuit, row):
    return {device.bulk for device in circuit.devices if device.row == row}


def _components(fingers):
    links = defaultdict(set)
    for finger in fingers:
        links[finger.left].add(finger.right)
        links[finger.right].add(finger.left)
    seen, components = set(), []
    for net in sorted(links):
        if net in seen:
            continue
        members, pending = set(), [net]
        while pending:
            node = pending.pop()
            if node not in members:
                members.add(node)
                pending.extend(links[node] - members)
        seen |= members
        components.append(members)
    return components


def _euler_circuit(ends, adjacency, start):
    """Hierholzer's walk over a graph whose nets all have even degree; returns (edge, from, to) steps."""
    used, pointer = set(), defaultdict(int)
    stack, steps = [(start, None, None)], []
    while stack:
        node, edge, came_from = stack[-1]
        edges = adjacency[node]
        while pointer[node] < len(edges) and edges[pointer[node]] in used:
            pointer[node] += 1
        if pointer[node] == len(edges):
            stack.pop()
            if edge is not None:
                steps.append((edge, came_from, node))
        else:
            taken = edges[pointer[node]]
            used.add(taken)
            a, b = ends[taken]
            stack.append((b if a == node else a, taken, node))
    steps.reverse()
    return steps


def _trail_cover(fingers, start, reverse):
    """Orient a row along as few trails as its odd-degree nets allow, the first trail from `start` where possible."""
    ends = [(finger.left, finger.right) for finger in fingers]
    sequence = []
    components = sorted(_components(fingers), key=lambda members: (start not in members, sorted(members)))
    for members in components:
        edges = [index for index, (a, b) in enumerate(ends) if a in members]
        degree = Counter()
        for index in edges:
            degree[ends[index][0]] += 1
            degree[ends[index][1]] += 1
        odd = sorted(net for net in members if degree[net] % 2)
        if start in odd:
            odd.remove(start)
            odd.insert(0, start)

        # pair odd nets with virtual edges, walk one circuit, cut it at the virtual edges
        component_ends = {index: ends[index] for index in edges}
        virtual = set()
        for pair in range(0, len(odd), 2):
            index = len(ends) + pair
            component_ends[index] = (odd[pair], odd[pair + 1])
            virtual.add(index)
        adjacency = defaultdict(list)
        for index, (a, b) in component_ends.items():
            adjacency[a].append(index)
            if b != a:
                adjacency[b].append(index)
        for net in adjacency:
            adjacency[net].sort(reverse=reverse)
        first = start if start in members else (odd[0] if odd else min(members))
        steps = _euler_circuit(component_ends, adjacency, first)

        cut = next((position for position, step in enumerate(steps) if step[0] in virtual), None)
        if cut is not None:
            steps = steps[cut + 1:] + steps[:cut + 1]
        trails, current = [], []
        for step in steps:
            if step[0] in virtual:
                trails.append(current)
                current = []
            else:
                current.append(step)
        if current:
            trails.append(current)
        trails = [trail for trail in trails if trail]

        # the trail that touches `start` goes first
        for position, trail in enumerate(trails):
            if trail[0][1] == start:
                trails.insert(0, trails.pop(position))
                break
            if trail[-1][2] == start:
                trails.pop(position)
                trails.insert(0, [(edge, b, a) for edge, a, b in reversed(trail)])
                break
        for trail in trails:
            sequence.extend(replace(fingers[edge], left=a, right=b) for edge, a, b in trail)
    return sequence


def _follow(gates, fingers, supplies):
    """The follower row's fingers under a fixed gate sequence, with fewest breaks and then supplies at the ends.

    The search runs on a stack of its own rather than by recursion, because a wide cell has more columns
    than Python's recursion limit allows.
    """
    kinds = list(dict.fromkeys(fingers))
    by_gate = defaultdict(list)
    for index, kind in enumerate(kinds):
        by_gate[kind.gate].append(index)
    counts = Counter(fingers)

    def options(position, remaining, end):
        """Each finger that may fill the column, turned either way, and the state it leaves."""
        for index in by_gate[gates[position]]:
            if not remaining[index]:
                continue
            rest = remaining[:index] + (remaining[index] - 1,) + remaining[index + 1:]
            kind = kinds[index]
            turns = [(kind.left, kind.right)] + ([(kind.right, kind.left)] if kind.left != kind.right else [])
            for left, right in turns:
                step = (0, int(left not in supplies)) if end is None else (int(left != end), 0)
                yield step, (index, left, right), (position + 1, rest, right)

    # best[state] is the least cost from that state on, the first step taken and the state after it
    best = {}
    start = (0, tuple(counts[kind] for kind in kinds), None)
    stack = [start]
    while stack:
        state = stack[-1]
        if state in best:
            stack.pop()
            continue
        position, remaining, end = state
        if position == len(gates):
            best[state] = ((0, int(end not in supplies)), None, None)
            stack.pop()
            continue
        choices = list(options(position, remaining, end))
        if not choices:
            raise StickError(f"no finger is left for gate {gates[position]} in column {position}")
        waiting = [after for _, _, after in choices if after not in best]
        if waiting:
            stack.extend(waiting)
            continue

        # Steps of one state differ in finger or turn, so comparing the first step settles a tie in cost
        # exactly as comparing the whole remaining order would.
        best[state] = min(((step[0] + best[after][0][0], step[1] + best[after][0][1]), taken, after)
                          for step, taken, after in choices)
        stack.pop()

    chosen, state = [], start
    while best[state][1] is not None:
        _, taken, state = best[state]
        chosen.append(taken)
    return [replace(kinds[index], left=left, right=right) for index, left, right in chosen]


def _row_score(row, supplies):
    breaks = sum(1 for a, b in zip(row, row[1:]) if a.right != b.left)
    loose_ends = int(row[0].left not in supplies) + int(row[-1].right not in supplies)
    return breaks, loose_ends


def order(circuit: Circuit, folding: dict) -> Stick:
    rows = {row: _unoriented(circuit, folding, row) for row in ROWS}
    supplies = {row: _supplies(circuit, row) for row in ROWS}

    # one P and one N finger per column
    counts = {row: Counter(finger.gate for finger in rows[row]) for row in ROWS}
    for gate in sorted(set(counts["p"]) | set(counts["n"])):
        if counts["p"][gate] != counts["n"][gate]:
            raise StickError(f"{circuit.name}: gate net {gate} has {counts['p'][gate]} P fingers and {counts['n'][gate]} N fingers; "
                             "every gate column needs one of each")
    if not rows["p"]:
        raise StickError(f"{circuit.name} has no fingers to order")

    # lead with either row from each of its nets, the other row follows the lead's gates
    best = None
    for lead, follower in (("p", "n"), ("n", "p")):
        nets = sorted({net for finger in rows[lead] for net in (finger.left, finger.right)},
                      key=lambda net: (net not in supplies[lead], net))
        for start in nets:
            for reverse in (False, True):
                led = _trail_cover(rows[lead], start, reverse)
                followed = _follow(tuple(finger.gate for finger in led), rows[follower], frozenset(supplies[follower]))
                scores = (_row_score(led, supplies[lead]), _row_score(followed, supplies[follower]))
                score = (scores[0][0] + scores[1][0], scores[0][1] + scores[1][1])
                if best is None or score < best[0]:
                    best = (score, {lead: led, follower: followed})
    placed = best[1]

    # inputs on the left, because the drawing runs a chain of stages from left to right
    inputs = {port for port, direction in circuit.directions.items() if direction == "I"}
    if placed["p"][0].gate not in inputs and placed["p"][-1].gate in inputs:
        placed = {row: [replace(finger, left=finger.right, right=finger.left) for finger in reversed(fingers)]
                  for row, fingers in placed.items()}
    return Stick(circuit.name, p=placed["p"], n=placed["n"])


# gap check, kept apart from the ordering above

def _checked_folding(circuit, folding):
    if not isinstance(folding, dict):
        raise StickError(f"{circuit.name}: the folding is missing")
    names = [device.name for device in circuit.devices]
    if not names:
        raise StickError(f"{circuit.name} has no devices")
    if len(set(names)) != len(names):
        raise StickError(f"{circuit.name}: a device name appears twice")
    extra = sorted(set(folding) - set(names))
    if extra:
        raise StickError(f"{circuit.name}: the folding names devices the circuit lacks: {', '.join(map(str, extra))}")
    for device in circuit.devices:
        widths = folding.get(device.name)
        if not isinstance(widths, list) or not widths:
            raise StickError(f"{circuit.name}: the folding has no fingers for {device.name}")
        if not all(isinstance(width, int) and width > 0 for width in widths):
            raise StickError(f"{device.name}: folded widths {widths} are not positive whole nanometres")
        if len(widths) != device.fingers or sum(widths) != device.w:
            raise StickError(f"{device.name}: the folding gives {len(widths)} fingers of {sum(widths)} nm in all, "
                             f"the device has {device.fingers} of {device.w} nm")
    return folding


def odd_degree_bound(circuit: Circuit, folding: dict) -> int:
    folding = _checked_folding(circuit, folding)
    total = 0
    for row in ROWS:
        degree, parent = Counter(), {}

        def root(net):
            while parent.setdefault(net, net) != net:
                net = parent[net]
            return net

        for device in circuit.devices:
            if device.row != row:
                continue
            count = len(folding[device.name])
            degree[device.drain] += count
            degree[device.source] += count
            parent[root(device.drain)] = root(device.source)

        nets = list(parent)
        groups = {root(net) for net in nets}
        odd = Counter(root(net) for net in nets if degree[net] % 2)
        trails = sum(max(1, odd[group] // 2) for group in groups)
        total += max(0, trails - 1)
    return total


def least_breaks(circuit: Circuit, folding: dict) -> int:
    """The least diffusion breaks over every column order that both rows share, by an exhaustive memoised search.

    A state is the fingers still unplaced, counted per gate net and diffusion pair, and the net at the right
    end of each row. Fingers of one gate net with the same two diffusion nets are interchangeable. The search
    asks whether the cell fits within 0 breaks, then 1, and so on, and answers with the first budget that fits.
    """
    folding = _checked_folding(circuit, folding)
    pools = {row: Counter() for row in ROWS}
    for device in circuit.devices:
        pools[device.row][(device.gate,) + tuple(sorted((device.drain, device.source)))] += len(folding[device.name])

    per_gate = {row: Counter() for row in ROWS}
    for row in ROWS:
        for (gate, _, _), count in pools[row].items():
            per_gate[row][gate] += count
    for gate in sorted(set(per_gate["p"]) | set(per_gate["n"])):
        if per_gate["p"][gate] != per_gate["n"][gate]:
            raise StickError(f"{circuit.name}: gate net {gate} has {per_gate['p'][gate]} P fingers and "
                             f"{per_gate['n'][gate]} N fingers, so no column order exists")

    kinds = {row: sorted(pools[row]) for row in ROWS}
    gates = sorted(per_gate["p"])
    choices = {row: {gate: [index for index, kind in enumerate(kinds[row]) if kind[0] == gate] for gate in gates} for row in ROWS}
    memo = {}

    def taken(left, index):
        return left[:index] + (left[index] - 1,) + left[index + 1:]

    def ways(kind):
        _, a, b = kind
        return ((a, b),) if a == b else ((a, b), (b, a))

    def moves(p_left, n_left, p_end, n_end):
        for gate in gates:
            for p_kind in choices["p"][gate]:
                if not p_left[p_kind]:
                    continue
                for n_kind in choices["n"][gate]:
                    if not n_left[n_kind]:
                        continue
                    for p_in, p_out in ways(kinds["p"][p_kind]):
                        for n_in, n_out in ways(kinds["n"][n_kind]):
                            cost = (p_end is not None and p_in != p_end) + (n_end is not None and n_in != n_end)
                            yield cost, (taken(p_left, p_kind), taken(n_left, n_kind), p_out, n_out)

    def fits(state, budget):
        """Depth first on a stack of its own, since a wide cell has more columns than the recursion limit."""
        root = (state, budget)
        stack = []

        def enter(key):
            if key in memo:
                return
            if len(memo) >= SEARCH_LIMIT:
                raise StickError(f"{circuit.name}: the least-break search passed {SEARCH_LIMIT} states without an answer")
            if not any(key[0][0]):
                memo[key] = True
                return
            left = key[1]
            stack.append([key, ((after, left - cost) for cost, after in moves(*key[0]) if cost <= left), None])

        # each frame is a state, its untried moves and the move it waits on
        enter(root)
        while stack:
            frame = stack[-1]
            key, children, waiting = frame
            if waiting is not None and memo[waiting]:
                memo[key] = True
                stack.pop()
                continue
            for child in children:
                enter(child)
                if child not in memo:
                    frame[2] = child
                    break
                if memo[child]:
                    memo[key] = True
                    stack.pop()
                    break
            else:
                memo[key] = False
                stack.pop()
        return memo[root]

    # raise the budget one break at a time, so that most branches end at their first break
    start = (tuple(pools["p"][kind] for kind in kinds["p"]), tuple(pools["n"][kind] for kind in kinds["n"]), None, None)
    least = 0
    while not fits(start, least):
        least += 1
    bound = odd_degree_bound(circuit, folding)
    if least < bound:
        raise StickError(f"{circuit.name}: the search found {least} breaks, below the odd-degree bound of {bound}; the search is at fault")
    return least


def check(stick: Stick, circuit: Circuit, folding: dict) -> int:
    if not isinstance(stick, Stick):
        raise StickError(f"{circuit.name}: there is no stick diagram to check")
    folding = _checked_folding(circuit, folding)
    if stick.cell != circuit.name:
        raise StickError(f"the stick diagram is of {stick.cell}, not of {circuit.name}")
    if not stick.p or not stick.n:
        raise StickError(f"{circuit.name}: the stick diagram has an empty row")
    if len(stick.p) != len(stick.n):
        raise StickError(f"{circuit.name}: the P row has {len(stick.p)} columns and the N row {len(stick.n)}")

    # one gate net per column
    for column, (top, bottom) in enumerate(zip(stick.p, stick.n)):
        if not isinstance(top, Finger) or not isinstance(bottom, Finger):
            raise StickError(f"{circuit.name}: column {column} holds something other than two fingers")
        if top.gate != bottom.gate:
            raise StickError(f"{circuit.name}: column {column} has P gate {top.gate} over N gate {bottom.gate}")

    # exactly the folded fingers
    devices = {device.name: device for device in circuit.devices}
    found = defaultdict(list)
    for row in ROWS:
        for column, finger in enumerate(stick.row(row)):
            where = f"{circuit.name}: {row.upper()} finger in column {column}"
            device = devices.get(finger.device)
            if device is None:
                raise StickError(f"{where} belongs to {finger.device}, which is not a device of the circuit")
            if device.row != row:
                raise StickError(f"{where} belongs to {device.name}, a device of the {device.row.upper()} row")
            if finger.gate != device.gate:
                raise StickError(f"{where} has gate {finger.gate}, but {device.name} has gate {device.gate}")
            if sorted((finger.left, finger.right)) != sorted((device.drain, device.source)):
                raise StickError(f"{where} joins {finger.left} and {finger.right}, "
                                 f"but {device.name} joins {device.drain} and {device.source}")
            if finger.l != device.l:
                raise StickError(f"{where} has length {finger.l} nm, but {device.name} has {device.l} nm")
            found[device.name].append(finger.w)
    for name in devices:
        if sorted(found[name]) != sorted(folding[name]):
            raise StickError(f"{circuit.name}: the diagram holds fingers {sorted(found[name])} nm of {name}, "
                             f"the folding gives {sorted(folding[name])} nm")

    # breaks against the least the columns allow
    breaks = 0
    for row in ROWS:
        fingers = stick.row(row)
        for column in range(len(fingers) - 1):
            if fingers[column].right != fingers[column + 1].left:
                breaks += 1
    least = least_breaks(circuit, folding)
    if breaks > least:
        raise StickError(f"{circuit.name}: the stick diagram has {breaks} diffusion breaks, "
                         f"but its columns allow as few as {least}")
    if breaks < least:
        raise StickError(f"{circuit.name}: the stick diagram has {breaks} diffusion breaks, fewer than the "
                         f"{least} the search allows; the search is at fault")
    return breaks


# the whole step

def build_stick(circuit: Circuit, template) -> Stick:
    """Order and check the columns of a folded circuit."""
    folding = finger_widths(circuit, template)
    stick = order(circuit, folding)
    check(stick, circuit, folding)
    return stick


def _micrometres(nanometres):
    return f"{nanometres / 1000:.3f}"


def show(stick: Stick) -> str:
    if not stick.p or len(stick.p) != len(stick.n):
        raise StickError(f"{stick.cell}: the stick diagram has rows of {len(stick.p)} and {len(stick.n)} columns")

    # slots alternate diffusion and gate, from the left edge to the right edge
    lines = {"gate": [""], "p": [], "n": []}
    breaks = 0
    for row in ROWS:
        fingers = stick.row(row)
        slots = lines[row]
        slots.append(fingers[0].left)
        for column, finger in enumerate(fingers):
            slots.append(f"[{_micrometres(finger.w)}]")
            if column + 1 < len(fingers):
                following = fingers[column + 1].left
                if finger.right == following:
                    slots.append(finger.right)
                else:
                    slots.append(f"{finger.right} | {following}")
                    breaks += 1
            else:
                slots.append(finger.right)
    for finger in stick.p:
        lines["gate"] += [finger.gate, ""]

    widths = [max(len(lines[name][slot]) for name in lines) for slot in range(len(lines["p"]))]
    header = (f"{stick.cell}: {stick.columns} column{'' if stick.columns == 1 else 's'}, "
              f"{breaks} diffusion break{'' if breaks == 1 else 's'}, finger widths in um")
    drawn = [header]
    for name, label in (("gate", " "), ("p", "P"), ("n", "N")):
        cells = "  ".join(text.center(width) for text, width in zip(lines[name], widths))
        drawn.append(f"{label}  {cells}".rstrip())
    return "\n".join(drawn) + "\n"
