"""Names of signoff's run folders, shared by the datasheet's table and curve generators."""

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")


def folder_parameters(name):
    """Corner and parameters of a run folder's name, such as ss_cold_channel_2_iload_0.005.

    Raises ValueError for a name that names no corner or does not pair its parameters with numbers.
    """
    corner = next((corner for corner in CORNERS if name == corner or name.startswith(corner + "_")), None)
    if corner is None:
        raise ValueError(f"run folder {name} names no corner")
    fields = name[len(corner):].strip("_").split("_") if name != corner else []
    if len(fields) % 2:
        raise ValueError(f"run folder {name} does not pair its parameters with values")
    try:
        return corner, {fields[i]: float(fields[i + 1]) for i in range(0, len(fields), 2)}
    except ValueError:
        raise ValueError(f"run folder {name} holds a value that is not a number") from None
