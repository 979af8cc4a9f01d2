"""Cell views"""

import dataclasses
import json
from pathlib import Path

from . import magic


@dataclasses.dataclass(frozen=True)
class Pin:
    name: str
    direction: str
    layer: str
    rect: magic.Rect

    def record(self):
        return {"name": self.name, "direction": self.direction, "layer": self.layer, "rect": self.rect.microns()}


@dataclasses.dataclass
class Cell:
    """A generated cell: its SPICE netlist, its Magic layout script and its pins."""

    name: str
    generator: str
    netlist: str
    script: str
    pins: list
    size: tuple = None

    def pins_json(self):
        record = {"generator": self.generator, "cell": self.name, "units": "um"}
        if self.size:
            record["size"] = [value / 1000 for value in self.size]
        record["pins"] = [pin.record() for pin in self.pins]
        return json.dumps(record, indent=1) + "\n"

    def write(self, folder):
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        views = {f"{self.name}.spice": self.netlist, f"{self.name}.tcl": self.script,
                 f"{self.name}.pins.json": self.pins_json()}
        for filename, text in views.items():
            (folder / filename).write_text(text)
        return [folder / filename for filename in views]

    def layout(self, folder):
        """Run Magic on the script in folder and return the .mag and .gds paths."""
        folder = Path(folder)
        script = folder / f"{self.name}.tcl"
        folder.mkdir(parents=True, exist_ok=True)
        script.write_text(self.script)
        return magic.run(script, folder, self.name)
