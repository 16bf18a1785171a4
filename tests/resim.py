"""Simulating constraint cases again at written values: one batch, and the two criteria."""

from terse.measure.outcome import CAPTURED, HELD

FACTOR = 1.05          # the specification's pushout factor, written out here on purpose
TOLERANCE = 0.005      # 0.5 % of 1.05 x nominal
GLITCH = 0.10          # the specification's glitch limit, a share of the supply
GLITCH_TOLERANCE = 0.005


class Resim:
    """A constraint runner with a memo of what it measured, so that every offset the
    tests ask for can be simulated in one batch and each deck loads the models once."""

    def __init__(self, runner, far: float, delay: str):
        self.runner = runner
        self.far = far             # the test's own nominal offset
        self.delay = delay         # the delay a pushout case watches, in messages
        self.measured: dict = {}   # (id of the case, offset) -> (outcome, quantity)

    def batch(self, asked):
        for (case, o), v in zip(asked, self.runner.simulate(asked), strict=True):
            self.measured[(id(case), o)] = self.runner.measure(
                case, o, v, f"second simulation at {o * 1e12:.3f} ps")

    def simulate(self, case, offsets):
        missing = [(case, o) for o in offsets if (id(case), o) not in self.measured]
        if missing:
            self.batch(missing)
        return [self.measured[(id(case), o)] for o in offsets]

    def pushout_miss(self, case, at) -> str | None:
        """Why the delay at offset `at` is not 1.05 x nominal within 0.5 %, or None."""
        (o_nom, d_nom), (o_at, d_at) = self.simulate(case, [self.far, at])
        assert o_nom == CAPTURED, (f"{case.table}: no capture with the edge "
                                   f"{self.far * 1e9:g} ns away")
        if o_at != CAPTURED:
            return f"no capture at {at * 1e12:.2f} ps"
        ratio = d_at / d_nom
        if abs(ratio / FACTOR - 1) > TOLERANCE:
            return (f"{self.delay} at {at * 1e12:.2f} ps is {d_at * 1e12:.2f} ps, "
                    f"{ratio:.4f} x its nominal {d_nom * 1e12:.2f} ps, not {FACTOR} x "
                    "within 0.5 %")
        return None

    def glitch_miss(self, case, at, vdd: float) -> str | None:
        """Why Q's excursion at `at` is not 10 % of the supply within 0.5 %, or None."""
        [(o_at, peak)] = self.simulate(case, [at])
        if o_at != HELD:
            return f"Q flips at {at * 1e12:.2f} ps"
        share = peak / vdd
        if abs(share - GLITCH) > GLITCH_TOLERANCE:
            return (f"Q's peak excursion at {at * 1e12:.2f} ps is {share * 100:.2f} % of "
                    f"the supply, not {GLITCH * 100:g} % within 0.5 %")
        return None


def written_first(lib_path, cell: str, pin: str, related: str, timing_type: str,
                  table: str) -> float:
    """A constraint table's value at its first point in a written library, seconds."""
    from terse.liberty import view
    from terse.liberty.parse import parse_file
    lib = parse_file(str(lib_path))
    [t] = view.timings(view.pin(view.cell(lib, cell), pin), related, timing_type)
    return float(view.table(t, table).values[0][0]) * 1e-9


def search_twice_the_lead(cell: str, pin: str, timing_type: str, table: str,
                          corner: str = "tt_025C_1v80", guess: float = 0.0) -> float:
    """One search of a constraint table's first point with the deck's lead doubled,
    started around guess (seconds), as the deck-timing rule starts a doubled search."""
    from terse import cells, characterize as ch, kit
    from terse.measure import search as S
    from terse.spice.ngspice import Runner
    c = kit.Corner.parse(corner)
    ctx = ch.Context(cells.load(cell), c, kit.header(c), Runner(progress=False))
    [con] = [k for k in ctx.cell.constraints if k.pin == pin and k.timing_type == timing_type]
    xs, ys = ctx.cell.table_index(con, table)
    entry = ch.constraint_entry(ctx, con, table, xs[0], ys[0], " (second simulation)",
                                doubled="lead")
    done = ch.run_searches(ctx, ch.constraint_runner(ctx), {0: entry}, [[0]],
                           lambda key, values: (guess, S.ROUND0_NEAR))
    return done[0].value()
