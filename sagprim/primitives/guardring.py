from dataclasses import dataclass

from .. import draw


@dataclass
class GuardRing:
    """Substrate or n-well ring of tap, contacts and first metal around `box` (um, inner edge)."""
    kit: object
    box: tuple
    net: str = "B"
    name: str = "guardring"
    well: bool = False          # n-well tie ring, with the well over the ring and everything inside

    def stack(self):
        return self.kit.well_ring if self.well else self.kit.ring

    def sides(self):
        width = self.stack()["width"]
        x0, y0, x1, y1 = self.box
        return {
            "bottom": (x0 - width, y0 - width, x1 + width, y0),
            "top": (x0 - width, y1, x1 + width, y1 + width),
            "left": (x0 - width, y0, x0, y1),
            "right": (x1, y0, x1 + width, y1),
        }

    def outer(self):
        width = self.stack()["width"]
        x0, y0, x1, y1 = self.box
        return (x0 - width, y0 - width, x1 + width, y1 + width)

    def draw_into(self, cell, label=True):
        kit, stack = self.kit, self.stack()
        grow = stack["implant_enclosure"]
        if self.well:
            edge = stack["well_enclosure"]
            x0, y0, x1, y1 = self.outer()
            draw.rect(cell, kit, stack["well"], (x0 - edge, y0 - edge, x1 + edge, y1 + edge))
        for side, box in self.sides().items():
            draw.rect(cell, kit, stack["diffusion"], box)
            if stack["implant"]:
                draw.rect(cell, kit, stack["implant"], (box[0] - grow, box[1] - grow, box[2] + grow, box[3] + grow))
            for metal in stack["metals"]:
                draw.rect(cell, kit, metal, box)
            for layer, cut, space, margin in stack["cuts"]:
                if side in ("left", "right"):
                    # clear of the cuts in the top and bottom sides
                    box = (box[0], box[1] + space, box[2], box[3] - space)
                    draw.cut_array(cell, kit, layer, box, cut, space, margin)
                    box = (box[0], box[1] - space, box[2], box[3] + space)
                else:
                    draw.cut_array(cell, kit, layer, box, cut, space, margin)
        if label:
            draw.label(cell, kit, "met1", self.net, self.sides()["left"])
        return cell

    def build(self, layout):
        cell = layout.create_cell(self.name)
        return self.draw_into(cell)

    def netlist(self):
        return f".subckt {self.name} {self.net}\n.ends {self.name}\n"
