from dataclasses import dataclass

from .errors import UsageError

PROCESSES = ("tt",)


@dataclass(frozen=True)
class Corner:
    process: str
    vdd: float
    temp: float

    @property
    def name(self) -> str:
        temp = int(round(self.temp))
        degrees = f"n{abs(temp):02d}" if temp < 0 else f"{temp:03d}"
        millivolts = int(round(self.vdd * 100))
        return f"{self.process}_{degrees}C_{millivolts // 100}v{millivolts % 100:02d}"


def parse_numbers(text: str, option: str) -> list[float]:
    items = [item.strip() for item in str(text).split(",")]
    try:
        values = [float(item) for item in items]
    except ValueError:
        raise UsageError(f"malformed {option} list '{text}'") from None
    if len(set(values)) != len(values):
        raise UsageError(f"repeated value in {option} list '{text}'")
    return values


def parse_corners(process: str, vdd: str, temp: str) -> list[Corner]:
    if process not in PROCESSES:
        raise UsageError(f"unknown corner {process}")
    supplies = parse_numbers(vdd, "--vdd")
    temperatures = parse_numbers(temp, "--temp")
    for value in supplies:
        if not 0.0 < value <= 1.95:
            raise UsageError(f"--vdd value {value} is outside 0 to 1.95 V")
    for value in temperatures:
        if not -55.0 <= value <= 150.0:
            raise UsageError(f"--temp value {value} is outside -55 to 150 C")
    corners = [Corner(process, supply, temperature) for supply in supplies for temperature in temperatures]

    # a corner is known by its name alone later on, so a value the name cannot carry is refused
    for corner in corners:
        named = parse_corner_name(corner.name)
        if abs(named.vdd - corner.vdd) > 1e-9:
            raise UsageError(f"--vdd value {corner.vdd:g} is not a whole number of 10 mV")
        if abs(named.temp - corner.temp) > 1e-9:
            raise UsageError(f"--temp value {corner.temp:g} is not a whole number of degrees")
    return corners


def parse_corner_name(name: str) -> Corner:
    try:
        process, degrees, volts = name.split("_")
        temp = -float(degrees[1:-1]) if degrees.startswith("n") else float(degrees[:-1])
        whole, hundredths = volts.split("v")
        corner = Corner(process, int(whole) + int(hundredths) / 100.0, temp)
    except ValueError:
        raise UsageError(f"malformed corner name {name}") from None
    if corner.name != name or process not in PROCESSES:
        raise UsageError(f"malformed corner name {name}")
    return corner
