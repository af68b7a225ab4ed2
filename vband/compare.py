import math


def abs_error_db(model, reference):
    if not (math.isfinite(model) and math.isfinite(reference)):
        raise ValueError(f"model {model} or reference {reference} is not a finite number")
    return abs(model - reference)
