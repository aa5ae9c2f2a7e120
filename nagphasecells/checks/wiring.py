# ----------------------------------------------------------------------
# wiring.py
# Drawn wiring of each array instance against its group
# ----------------------------------------------------------------------

from dataclasses import dataclass

import klayout.db as db

from . import CheckError
from ..layout.mirror_array import DUMMY_GROUP, GROUP_PROPERTY


@dataclass
class WiringFault:
    group: str
    position_um: tuple
    expected: frozenset
    found: frozenset


def instance_nets(layout, cell, kit):
    """Labelled nets that touch each instance of a cell, keyed by instance origin in dbu.

    The connectivity comes from the kit's [connections] table. Source and
    drain are the diffusion outside the gates, so a transistor's terminals
    stay apart.
    """
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    extractor.include_floating_subcircuits = True
    regions = {}

    def region(key):
        if key not in regions:
            index = layout.find_layer(*kit.layer(key))
            if index is None:
                raise CheckError(f"cell {cell.name} has no {key} layer")
            regions[key] = extractor.make_layer(index, key)
        return regions[key]

    diff, poly = region("diff"), region("poly")
    gate = diff & poly
    source_drain = diff - poly
    extractor.register(gate, "gate")
    extractor.register(source_drain, "source_drain")
    extractor.extract_devices(db.DeviceExtractorMOS3Transistor("MOS"), {"SD": source_drain, "G": gate, "P": poly})

    # A kit may draw tap on the diffusion layer, so tap never runs under a gate either
    def conductor(key):
        if key == "diff":
            return source_drain
        if key == "tap":
            return region("tap") - poly
        return region(key)

    for cut, below, above in kit.connections():
        cut_region = region(cut)
        extractor.connect(cut_region)
        for key in below + above:
            extractor.connect(conductor(key))
            extractor.connect(cut_region, conductor(key))

    labelled = 0
    for key in ("local", "metal1", "metal2", "metal3"):
        label_key = f"{key}_label"
        if label_key not in kit.table.get("layers", {}):
            continue
        index = layout.find_layer(*kit.layer(label_key))
        if index is None:
            continue
        texts = extractor.make_text_layer(index, label_key)
        extractor.connect(conductor(key), texts)
        labelled += 1
    if labelled == 0:
        raise CheckError(f"cell {cell.name} has no port label, so no net has a name")

    extractor.extract_netlist()
    circuit = extractor.netlist().circuit_by_name(cell.name)
    if circuit is None:
        raise CheckError(f"extraction gave no circuit for {cell.name}")

    nets = {}
    for subcircuit in circuit.each_subcircuit():
        origin = subcircuit.trans.disp
        key = (round(origin.x / layout.dbu), round(origin.y / layout.dbu))
        names = set()
        for pin in subcircuit.circuit_ref().each_pin():
            net = subcircuit.net_for_pin(pin.id())
            if net is not None:
                names.add(net.expanded_name())
        nets[key] = frozenset(names)
    return nets


def check(layout, cell, kit, group_nets, common_nets, dummy_nets):
    """Every instance touches exactly its group's nets and the common nets, and a dummy only its own.

    A group's nets are one net name or a collection of them.
    """
    nets = instance_nets(layout, cell, kit)
    faults = []
    seen = 0
    for instance in cell.each_inst():
        group = instance.property(GROUP_PROPERTY)
        if group is None:
            continue
        seen += 1
        if group == DUMMY_GROUP:
            expected = frozenset(dummy_nets)
        elif group in group_nets:
            own = group_nets[group]
            expected = frozenset(set(common_nets) | ({own} if isinstance(own, str) else set(own)))
        else:
            raise CheckError(f"instance group '{group}' has no net")
        key = (instance.trans.disp.x, instance.trans.disp.y)
        if key not in nets:
            raise CheckError(f"instance at {key} was not extracted")
        if nets[key] != expected:
            faults.append(WiringFault(group=str(group), position_um=(key[0] * layout.dbu, key[1] * layout.dbu),
                                      expected=expected, found=nets[key]))
    if seen == 0:
        raise CheckError(f"cell {cell.name} has no instance with a weight group")
    return faults
