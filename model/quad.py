import math

TRIM_MID = 16


class Sensor:
    """Quadrature sensor seen by the logic: qcmp from two adjacent spacings of the trimmed sampler clocks.

    Spacing k runs from clk(90k) to clk(90(k + 1)), the fourth from clk270 to the next clk0. Before trim,
    spacing k is a quarter of the line delay plus skews_ps[k] for k = 0 to 2, and the fourth takes the
    rest of the period. Trim k moves the edge of clk(90k) by trim_step_ps a code, later for a higher
    code, so it lengthens spacing k - 1 and shortens spacing k by the same amount. With qsel = k the
    comparator reads 1 when spacing k is longer than spacing k + 1, plus its own null offset, and qswap
    swaps the two paths, so the spacing difference changes sign and the offset does not. qcmp reads 0
    while qen is low. The null offset is one value, or one for each qsel and qswap ([[swap 0, swap 1]
    for qsel 0 to 3]), because each setting routes the phases through its own mux branches.

    Modes: "spacing" (the model above, with the skews, a null offset and the trim step, which the run
    must give before qen rises), "stuck" (qcmp held at a level, a sensor whose calibration cannot succeed).
    """

    def __init__(self, settings):
        self.mode = settings.get("mode", "spacing")
        if self.mode not in ("spacing", "stuck"):
            raise ValueError(f"unknown sensor mode {self.mode}")
        self.level = int(settings.get("level", 1))
        self.skews_ps = [float(skew) for skew in settings.get("skews_ps", [0.0, 0.0, 0.0, 0.0])]
        if len(self.skews_ps) not in (3, 4):
            raise ValueError(f"skews_ps needs three or four values, got {self.skews_ps}")
        self.null_ps = nulls(settings.get("null_ps", 0.0))
        self.trim_step_ps = settings.get("trim_step_ps")
        self.value = 0

    def spacings(self, delay_ps, period_ps, trims):
        if self.trim_step_ps is None:
            raise ValueError("the sensor model has no trim step for this run")
        edges, position = [], 0.0
        for k in range(4):
            edges.append(position + (trims[k] - TRIM_MID) * float(self.trim_step_ps))
            position += delay_ps / 4 + (self.skews_ps[k] if k < 3 else 0.0)
        return [edges[k + 1] - edges[k] for k in range(3)] + [period_ps + edges[0] - edges[3]]

    def observe(self, outputs, delay_ps, period_ps):
        """Comparator decision on the clk_div edge just taken, read by the logic at the next one."""
        if self.mode == "stuck":
            self.value = self.level
            return
        if not outputs["qen"] or math.isnan(delay_ps) or None in outputs["trims"]:
            self.value = 0
            return
        spacing = self.spacings(delay_ps, period_ps, outputs["trims"])
        first, second = spacing[outputs["qsel"]], spacing[(outputs["qsel"] + 1) % 4]
        difference = second - first if outputs["qswap"] else first - second
        self.value = int(difference + self.null_ps[outputs["qsel"]][int(bool(outputs["qswap"]))] > 0)

    def output(self):
        return self.value


def nulls(value):
    """Null offsets by qsel and qswap from one value or from four pairs."""
    if isinstance(value, (int, float)) and not isinstance(value, bool):
        return [[float(value)] * 2 for _ in range(4)]
    try:
        rows = [[float(offset) for offset in pair] for pair in value]
    except (TypeError, ValueError):
        raise ValueError(f"null_ps must be a number or four pairs of numbers, got {value!r}") from None
    if len(rows) != 4 or any(len(pair) != 2 for pair in rows) or not all(
            math.isfinite(offset) for pair in rows for offset in pair):
        raise ValueError(f"null_ps must be a number or four pairs of finite numbers, got {value!r}")
    return rows


def skews_from_spacings(spacings_ps, delay_ps):
    """Skews that reproduce four measured spacings on a line of delay_ps."""
    if len(spacings_ps) != 4:
        raise ValueError(f"four spacings are needed, got {len(spacings_ps)}")
    return [spacing - delay_ps / 4 for spacing in spacings_ps[:3]]
