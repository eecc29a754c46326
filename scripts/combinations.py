"""Process, passives, temperature and supply combinations of the operating range, as signoff corners."""

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("typ", "bcs", "wcs")
TEMPERATURES = ((-20, "m20"), (85, "85"))
SUPPLIES = ((1.08, "1v08"), (1.32, "1v32"))

# the full range at low supply, and at high supply the processes whose fast devices can run away there
HIGH_SUPPLY_PROCESSES = ("ff", "sf", "fs")


def corner(process, passives, temperature, supply):
    temperature_tag = dict(TEMPERATURES)[temperature]
    supply_tag = dict(SUPPLIES)[supply]
    entry = {"name": f"{process}_{passives}_{temperature_tag}_{supply_tag}",
             "process": process, "vdd": supply, "temp": temperature}
    if passives != "typ":
        entry.update(res=passives, cap=passives, hbt=passives)
    return entry


def every_combination():
    """Every process, passives corner, temperature end and supply end (60)."""
    return [corner(process, passives, temperature, supply)
            for process in PROCESSES for passives in PASSIVES
            for temperature, _ in TEMPERATURES for supply, _ in SUPPLIES]


def operating_range():
    """The combinations that the crossings run: every one at 1.08 V, and ff, sf and fs at 1.32 V (48)."""
    return [entry for entry in every_combination()
            if entry["vdd"] == 1.08 or entry["process"] in HIGH_SUPPLY_PROCESSES]


def toml_corners(corners):
    lines = []
    for entry in corners:
        lines += ["", "[[corner]]"]
        lines += [f'{key} = "{value}"' if isinstance(value, str) else f"{key} = {value}"
                  for key, value in entry.items()]
    return lines
