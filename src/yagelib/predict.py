# Predicted values from finished grid points


def _axes(points):
    """Sorted coordinates of each axis of a set of grid points."""
    return [sorted({point[axis] for point in points}) for axis in range(len(next(iter(points))))]


def _line(finished, point, axis):
    """Finished points that differ from point only along axis, nearest first on each side."""
    lower, upper = [], []
    for other, value in finished.items():
        if other == point or any(other[k] != point[k] for k in range(len(point)) if k != axis):
            continue
        (lower if other[axis] < point[axis] else upper).append((other[axis], value))
    lower.sort(key=lambda entry: point[axis] - entry[0])
    upper.sort(key=lambda entry: entry[0] - point[axis])
    return lower, upper


def _through(first, second, at):
    """Value at coordinate at of the straight line through two (coordinate, value) pairs."""
    (x0, y0), (x1, y1) = first, second
    return y0 + (y1 - y0) * (at - x0) / (x1 - x0)


def predict(finished, point, points):
    """Value at point from the finished values of its table, or None where none can be made.

    In order of preference: linear interpolation between the nearest finished points on both sides
    along an axis, the plane through the three finished corners of an adjacent grid cell, and
    linear extrapolation from the next two grid points along an axis. Every line is straight in
    the slews themselves, as STA reads a table.
    """
    if not finished:
        return None
    axes = _axes(set(points) | set(finished) | {point})
    dimensions = len(point)

    # interpolate along an axis
    for axis in range(dimensions):
        lower, upper = _line(finished, point, axis)
        if lower and upper:
            return _through(lower[0], upper[0], point[axis])

    # take the plane of an adjacent grid cell
    if dimensions == 2:
        rows, columns = axes
        row, column = rows.index(point[0]), columns.index(point[1])
        for step_row in (-1, 1):
            for step_column in (-1, 1):
                if not (0 <= row + step_row < len(rows) and 0 <= column + step_column < len(columns)):
                    continue
                beside = (rows[row + step_row], point[1])
                across = (point[0], columns[column + step_column])
                corner = (rows[row + step_row], columns[column + step_column])
                if beside in finished and across in finished and corner in finished:
                    return finished[beside] + finished[across] - finished[corner]

    # extrapolate from the two next grid points along an axis
    for axis in range(dimensions):
        coordinates = axes[axis]
        position = coordinates.index(point[axis])
        for step in (-1, 1):
            if not 0 <= position + 2 * step < len(coordinates):
                continue
            near, far = (tuple(coordinates[position + k * step] if index == axis else point[index]
                               for index in range(dimensions)) for k in (1, 2))
            if near in finished and far in finished:
                return _through((far[axis], finished[far]), (near[axis], finished[near]), point[axis])
    return None
