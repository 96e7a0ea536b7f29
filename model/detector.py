def decision(delay_ps, period_ps, duty, offset_ps=0.0):
    """Detector output for a steady input: 1 ("increase") when tap360 is high at the tap0 edge.

    offset_ps is the blocks bench's detector offset, the tap360 lateness at which the decision
    flips, so the line is compared with the period after subtracting it. The same offset is
    applied at the falling-edge boundary, which the bench does not measure.
    """
    if period_ps <= 0 or not 0 < duty < 1:
        raise ValueError(f"period {period_ps} ps and duty {duty} are not a clock")
    phase = (delay_ps - offset_ps) % period_ps
    return int(phase > (1 - duty) * period_ps)


def sampled(clock, sample_ps, delay_ps, offset_ps=0.0):
    """Detector output at the tap0 edge at sample_ps, from the input waveform the line delays."""
    return int(clock.level(sample_ps - (delay_ps - offset_ps)))
