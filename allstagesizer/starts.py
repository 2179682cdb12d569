# Start tables of the rect bench

# Conditions of the specification, as (pin_dbm, rload)
CONDITIONS = ((0, 10e3), (-10, 100e3), (3, 10e3), (3, 100e3))


def start_text(names, rows, header):
    """The start table for the four conditions, with a fallback scaled from the first row.

    names are the start values, vp and vout first and then the block's inner nodes. Each row
    holds one value per name, in the order of CONDITIONS, and header is a list of comment
    lines that say where the rows came from.
    """
    if len(names) < 2 or names[:2] != ["vp", "vout"]:
        raise ValueError("a start table begins with vp and vout")
    if len(rows) != len(CONDITIONS) or any(len(row) != len(names) for row in rows):
        raise ValueError(f"a start table needs {len(CONDITIONS)} rows of {len(names)} values")
    keys = [f"start_{index}" for index in range(len(CONDITIONS))]
    lines = ["* rect bench start values"] + [f"* {line}" for line in header]
    lines += ["", "* Conditions of the specification"]
    for key, (pin_dbm, rload) in zip(keys, CONDITIONS):
        lines.append(f".param {key}={{abs(pin_dbm - ({pin_dbm:g})) < 0.01 && abs(rload/{rload:g} - 1) < 0.001}}")

    # Scale the first row for any other condition
    base, vout_most = rows[0], max(row[1] for row in rows)
    lines += ["",
              "* Other conditions scale the first row, Vp with sqrt(P) and the nodes with",
              "* sqrt(P RLoad), the nodes no higher than the largest stored Vout",
              f".param start_scale={{min(sqrt(pow(10, pin_dbm/10)*rload/{CONDITIONS[0][1]:g}), "
              f"{vout_most / base[1]:.6g})}}"]
    fallbacks = [f"min(max({base[0]:.6g}*pow(10, pin_dbm/20), vp_floor), vp_cap)"]
    fallbacks += [f"{value:.6g}*start_scale" for value in base[1:]]

    lines += ["", "* Start amplitude and pre-charge"]
    for column, name in enumerate(names):
        choice = fallbacks[column]
        for key, row in reversed(list(zip(keys, rows))):
            choice = f"{key} ? {row[column]:.6g} : {choice}"
        lines.append(f".param {name}_start={{{choice}}}")
    return "\n".join(lines) + "\n"
