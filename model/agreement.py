import json
import math
from pathlib import Path

RESPONSES = ("acquisition", "period_step")
AFTER_REVERSAL = 8


class RecordError(ValueError):
    pass


def _response(record, name, owner):
    """Codes, phase errors and start cycle of one response, checked."""
    if not isinstance(record, dict) or name not in record:
        raise RecordError(f"{owner} has no {name} response")
    response = record[name]
    try:
        codes = [int(code) for code in response["codes"]]
        errors = [float(error) for error in response["error_ps"]]
        start = int(response["start"])
        if any(code != float(raw) for code, raw in zip(codes, response["codes"])):
            raise ValueError("a code is not a whole number")
    except (KeyError, TypeError, ValueError) as error:
        raise RecordError(f"{owner} {name}: {error}") from None
    if len(codes) != len(errors):
        raise RecordError(f"{owner} {name}: {len(codes)} codes against {len(errors)} phase errors")
    if not all(math.isfinite(error) for error in errors):
        raise RecordError(f"{owner} {name}: a phase error is not a number")
    if not 0 <= start < len(codes):
        raise RecordError(f"{owner} {name}: start cycle {start} is outside the record")
    return codes, errors, start


def load(path):
    """A record file: {"acquisition": {...}, "period_step": {...}} as JSON."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"no record file {path}")
    try:
        return json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise RecordError(f"{path} is not a record: {error}") from None


def first_reversal(codes, start):
    """First cycle after start whose code moved against the slew, after at least one move along it.

    The slew runs towards the last code of the record, so a first move the other way (the "decrease"
    that launches the period step) is not the reversal.
    """
    direction = (codes[-1] > codes[start]) - (codes[-1] < codes[start])
    if direction == 0:
        raise RecordError(f"the code ends where it started ({codes[start]}), so there is no slew")
    moved = False
    for cycle in range(start + 1, len(codes)):
        step = codes[cycle] - codes[cycle - 1]
        if step * direction > 0:
            moved = True
        elif step * direction < 0 and moved:
            return cycle
    raise RecordError("the code never turns back after its slew")


def shares(reference, candidate):
    """The three shares of one response: phase error, correction rate, codes visited after the reversal.

    reference and candidate are (codes, phase errors in ps, start cycle). Each interval runs from the
    cycle after the start through 8 cycles after the first reversal of the reference, and the
    candidate is compared over the same cycles counted from its own start.
    """
    codes, errors, start = reference
    their_codes, their_errors, their_start = candidate
    reversal = first_reversal(codes, start)
    their_reversal = first_reversal(their_codes, their_start)
    length = reversal + AFTER_REVERSAL + 1 - start
    for owner, record, begin, turn in (("reference", codes, start, reversal),
                                       ("candidate", their_codes, their_start, their_reversal)):
        if max(begin + length, turn + AFTER_REVERSAL + 1) > len(record):
            raise RecordError(f"the {owner} record ends before 8 cycles after its first reversal")

    # The cycle of the release or the step is left out, because the bench's window of that cycle
    # holds edges launched before it (the codes of the search, or the old period).
    ours = errors[start + 1:start + length]
    theirs = their_errors[their_start + 1:their_start + length]
    total = sum(abs(error) for error in ours)
    if total == 0:
        raise RecordError("the reference phase error is zero over the interval")
    error_share = sum(abs(a - b) for a, b in zip(ours, theirs)) / total

    def rate(record, begin, turn):
        begin, top = begin + 1, turn - 1
        if top <= begin:
            raise RecordError("the slew is shorter than two cycles")
        return abs(record[top] - record[begin]) / (top - begin)

    our_rate = rate(errors, start, reversal)
    if our_rate == 0:
        raise RecordError("the reference does not slew")
    rate_share = abs(rate(their_errors, their_start, their_reversal) - our_rate) / our_rate

    visited = len(set(codes[reversal:reversal + AFTER_REVERSAL + 1]))
    their_visited = len(set(their_codes[their_reversal:their_reversal + AFTER_REVERSAL + 1]))
    codes_share = abs(their_visited - visited) / visited
    return {"error": error_share, "rate": rate_share, "codes": codes_share}


def model_step_error_pct(transistors, model):
    """Model agreement in percent: the largest share of either response.

    Each argument maps "acquisition" and "period_step" to {"codes", "error_ps", "start"}, one code
    and one phase error per divided cycle, with start the cycle of the release or of the step.
    """
    details = {}
    for name in RESPONSES:
        details[name] = shares(_response(transistors, name, "transistor record"),
                               _response(model, name, "model record"))
    figure = 100 * max(max(parts.values()) for parts in details.values())
    return figure, details
