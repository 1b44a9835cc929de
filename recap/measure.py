from dataclasses import dataclass

FEMTO = 1e-15
PICO = 1e-12
QUIET_FRACTION = 0.01


class MeasureError(Exception):
    pass


class TailError(MeasureError):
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

    def slew_levels(self, edge):
        # In the order an edge crosses them
        if edge == "rise":
            return self.vdd * self.slew_lower_rise_pct / 100.0, self.vdd * self.slew_upper_rise_pct / 100.0
        return self.vdd * self.slew_upper_fall_pct / 100.0, self.vdd * self.slew_lower_fall_pct / 100.0


# MEASURE LINES

def charge_measures(prefix, edge, start, ramp, conditions):
    middle = start + ramp * conditions.crossing_fraction(edge)
    end = start + ramp
    return [
        f"meas tran {prefix}_q integ i(VSENSE) from={start:.6g}p to={end:.6g}p",
        f"meas tran {prefix}_qa integ i(VSENSE) from={start:.6g}p to={middle:.6g}p",
        f"meas tran {prefix}_qb integ i(VSENSE) from={middle:.6g}p to={end:.6g}p",
    ]


def tail_measures(prefix, start, ramp, window_end):
    # The tail runs from the ramp's end until the pin current has last fallen below 1% of its peak, and its
    # half-time is read off the running charge after the ramp's end, which is held at zero before it. ngspice 45
    # returned -inf for a crossing in the first time step after a from= that fell on or just before a sample,
    # and a tail that flows back out of the pin would cross its half during the ramp, so the running charge
    # is masked by time rather than searched from the ramp's end. A tail still above 1% at the gap's end has
    # no quiet time, so its other measures are skipped and the point is run again with a longer gap.
    end = start + ramp
    return [
        f"let {prefix}_abs = abs(i(VSENSE))",
        f"meas tran {prefix}_peak max {prefix}_abs from={start:.6g}p to={end:.6g}p",
        f"let {prefix}_level = {QUIET_FRACTION:g}*{prefix}_peak",
        f"meas tran {prefix}_last find {prefix}_abs at={window_end - 0.1:.6g}p",
        f"if {prefix}_last < {prefix}_level",
        f"meas tran {prefix}_quiet when {prefix}_abs=$&{prefix}_level fall=last from={start:.6g}p "
        f"to={window_end:.6g}p",
        f"meas tran {prefix}_q3 integ i(VSENSE) from={end:.6g}p to=$&{prefix}_quiet",
        f"let {prefix}_run = integ(i(VSENSE))",
        f"meas tran {prefix}_ended find {prefix}_run at={end:.6g}p",
        f"let {prefix}_tail = ({prefix}_run - {prefix}_ended) * (time gt {end:.6g}e-12)",
        f"let {prefix}_target = {prefix}_q3/2",
        f"meas tran {prefix}_half when {prefix}_tail=$&{prefix}_target cross=1 from={start:.6g}p "
        f"to={window_end:.6g}p",
        "end",
    ]


def tail(edge, values, end, conditions, place):
    # c3 over the whole swing in fF, and the half-time and quiet time in ps from the ramp's end
    peak, last = values["peak"], values["last"]
    if not peak > 0:
        raise MeasureError(f"{place}: the pin drew no current during its ramp")
    if last >= QUIET_FRACTION * peak:
        raise TailError(f"{place}: the pin current was still {100 * last / peak:.2g}% of its peak at the end "
                        f"of its gap, so the gap does not hold the tail")
    missing = [name for name in ("quiet", "q3", "half") if values.get(name) is None]
    if missing:
        raise MeasureError(f"{place}: measure {missing[0]} of the settled tail is missing")
    sign = 1.0 if edge == "rise" else -1.0
    return {
        "c3": sign * values["q3"] / conditions.vdd / FEMTO,
        "half": values["half"] / PICO - end,
        "quiet": values["quiet"] / PICO - end,
    }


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
        for label, level in zip(("slew_start", "slew_end"), conditions.slew_levels(behaviour)):
            lines.append(f"meas tran {prefix}_{name}_{label} when v({output})={level:.6g} "
                         f"{behaviour}=1 from={start:.6g}p to={end:.6g}p")
    return lines


def transition(start, end, conditions):
    return (end - start) / conditions.slew_derate


# EDGES

def edge_pair(first_edge):
    return first_edge, "fall" if first_edge == "rise" else "rise"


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
