"""Device instances of the primitives, one a gate finger."""


def pair_instances(params):
    """Name and finger of every device of a pair, row by row and left to right (r0f0, r0f1, ...)."""
    return [(f"r{row}f{index}", finger)
            for row in range(params.rows)
            for index, finger in enumerate(params.row(row))]
