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
