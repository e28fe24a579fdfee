from fumelo.characterise import ROOT, SimulationError

SEQUENCER = ROOT / "rtl" / "sequencer.sv"


def report(name, value, digits=3):
    print(f"{name} = {value:.{digits}f}")


def wake_cycles(path=SEQUENCER):
    """The controller's wake-up wait in clk_ref4 cycles, as the sequencer's WAKE_CYCLES sets it."""
    for line in path.read_text().splitlines():
        if "WAKE_CYCLES" in line and "localparam" in line:
            return int(line.split("=")[1].split(";")[0].strip().split("'d")[-1])
    raise SimulationError(f"{path.name} gives no WAKE_CYCLES")
