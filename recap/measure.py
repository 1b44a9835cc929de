from dataclasses import dataclass

FEMTO = 1e-15
PICO = 1e-12


class MeasureError(Exception):
    pass


@dataclass(frozen=True)
class Conditions:
    vdd: float
    temperature: float = 25.0
    input_rise_pct: float = 50.0
    input_fall_pct: float = 50.0
    output_rise_pct: float = 50.0
    output_fall_pct: float = 50.0
    slew_lower_rise_pct: float = 10.0
    slew_upper_rise_pct: float = 90.0
    slew_lower_fall_pct: float = 10.0
    slew_upper_fall_pct: float = 90.0
    slew_derate: float = 1.0

    @classmethod
    def from_library(cls, library):
        def number(name, group=library):
            if group.attribute(name) is None:
                raise MeasureError(f"the library header has no {name}")
            return group.number(name)

        conditions = library.groups("operating_conditions")
        if len(conditions) != 1:
            raise MeasureError(f"the library header has {len(conditions)} operating_conditions groups, not one")
        return cls(
            vdd=number("voltage", conditions[0]),
            temperature=number("temperature", conditions[0]),
            input_rise_pct=number("input_threshold_pct_rise"),
            input_fall_pct=number("input_threshold_pct_fall"),
            output_rise_pct=number("output_threshold_pct_rise"),
            output_fall_pct=number("output_threshold_pct_fall"),
            slew_lower_rise_pct=number("slew_lower_threshold_pct_rise"),
            slew_upper_rise_pct=number("slew_upper_threshold_pct_rise"),
            slew_lower_fall_pct=number("slew_lower_threshold_pct_fall"),
            slew_upper_fall_pct=number("slew_upper_threshold_pct_fall"),
            slew_derate=number("slew_derate_from_library"),
        )

    def ramp(self, slew):
        # A straight ramp crosses the two slew thresholds one slew apart, as the header defines slew.
        span = (self.slew_upper_rise_pct - self.slew_lower_rise_pct) / 100.0
        span_fall = (self.slew_upper_fall_pct - self.slew_lower_fall_pct) / 100.0
        if abs(span - span_fall) > 1e-12:
            raise MeasureError("rise and fall slew thresholds differ; one ramp cannot serve both edges")
        return slew * self.slew_derate / span

    def crossing_fraction(self, edge):
        if edge == "rise":
            return self.input_rise_pct / 100.0
        return 1.0 - self.input_fall_pct / 100.0

    def output_level(self, edge):
        pct = self.output_rise_pct if edge == "rise" else self.output_fall_pct
        return self.vdd * pct / 100.0


# MEASURE LINES

def charge_measures(prefix, edge, start, ramp, conditions):
    middle = start + ramp * conditions.crossing_fraction(edge)
    end = start + ramp
    return [
        f"meas tran {prefix}_q integ i(VSENSE) from={start:.6g}p to={end:.6g}p",
        f"meas tran {prefix}_qa integ i(VSENSE) from={start:.6g}p to={middle:.6g}p",
        f"meas tran {prefix}_qb integ i(VSENSE) from={middle:.6g}p to={end:.6g}p",
    ]


def output_measures(prefix, output, behaviour, start, ramp, end, conditions):
    name = output.lower()
    lines = [
        f"meas tran {prefix}_{name}_before find v({output}) at={start:.6g}p",
        f"meas tran {prefix}_{name}_after find v({output}) at={end - 0.1:.6g}p",
    ]
    if behaviour in ("rise", "fall"):
        level = conditions.output_level(behaviour)
        settled = 0.9 * conditions.vdd if behaviour == "rise" else 0.1 * conditions.vdd
        lines.append(f"meas tran {prefix}_{name}_t50 when v({output})={level:.6g} "
                     f"{behaviour}=1 from={start:.6g}p to={end:.6g}p")
        lines.append(f"meas tran {prefix}_{name}_t90 when v({output})={settled:.6g} "
                     f"{behaviour}=1 from={start:.6g}p to={end:.6g}p")
    return lines


# PARSED VALUES

def _behaviour(before, after, vdd):
    def rail(v):
        if v < 0.1 * vdd:
            return 0
        if v > 0.9 * vdd:
            return 1
        return None

    low, high = rail(before), rail(after)
    if low is None or high is None:
        return None
    if low == high:
        return "held"
    return "rise" if high > low else "fall"


def collect(session, values, deck):
    from recap.spice import edge_times

    conditions = session.conditions
    points = []
    edges = (session.first_edge, "fall" if session.first_edge == "rise" else "rise")
    for index, point in enumerate(session.points):
        ramp, first, second, _ = edge_times(session, point)
        count = values.get(f"p{index}_points")
        if count is None:
            raise MeasureError(f"{deck}: point {index} printed no time-point count")
        if count > session.point_limit:
            raise MeasureError(f"{deck}: point {index} took {int(count)} time points, "
                               f"over the limit of {session.point_limit}")
        record = {"slew": point.slew, "load": point.load, "points": int(count), "edges": []}
        for number, (edge, start) in enumerate(((edges[0], first), (edges[1], second)), 1):
            prefix = f"p{index}e{number}"
            try:
                charges = {k: values[f"{prefix}_{k}"] for k in ("q", "qa", "qb")}
            except KeyError as error:
                raise MeasureError(f"{deck}: measure {error.args[0]} is missing") from None
            outputs = {}
            for output in session.outputs:
                name = output.lower()
                try:
                    before = values[f"{prefix}_{name}_before"]
                    after = values[f"{prefix}_{name}_after"]
                except KeyError as error:
                    raise MeasureError(f"{deck}: measure {error.args[0]} is missing") from None
                seen = _behaviour(before, after, conditions.vdd)
                expected = session.predicted[number - 1][output]
                if seen is None:
                    raise MeasureError(f"{deck}: point {index} edge {number}: {output} had not settled "
                                       f"({before:.3g} V before, {after:.3g} V after)")
                if seen != expected:
                    raise MeasureError(f"{deck}: point {index} edge {number}: {output} was {seen}, "
                                       f"the cell's function predicts {expected}")
                entry = {"behaviour": seen}
                if seen != "held":
                    try:
                        crossing = values[f"{prefix}_{name}_t50"] / PICO
                        settled = values[f"{prefix}_{name}_t90"] / PICO
                    except KeyError as error:
                        raise MeasureError(f"{deck}: measure {error.args[0]} is missing") from None
                    entry["delay"] = crossing - (start + ramp * conditions.crossing_fraction(edge))
                    entry["settle"] = settled - (start + ramp * conditions.crossing_fraction(edge))
                outputs[output] = entry
            record["edges"].append({"edge": edge, **capacitances(edge, charges, conditions),
                                    "outputs": outputs})
        points.append(record)
    return points


def capacitances(edge, charges, conditions):
    # Charge into the pin on a rising edge and out of it on a falling edge both count positive.
    sign = 1.0 if edge == "rise" else -1.0
    vdd = conditions.vdd
    first_swing = vdd * conditions.crossing_fraction(edge)
    second_swing = vdd - first_swing
    return {
        "c": sign * charges["q"] / vdd / FEMTO,
        "c1": sign * charges["qa"] / first_swing / FEMTO,
        "c2": sign * charges["qb"] / second_swing / FEMTO,
    }
