from dataclasses import dataclass, field

SUPPLIES = ("VPWR", "VGND", "VPB", "VNB")


@dataclass(frozen=True)
class Cell:
    name: str
    inputs: tuple
    outputs: dict
    chain: tuple
    kit_equivalent: tuple = ()
    notes: str = ""

    @property
    def ports(self):
        return self.inputs + tuple(self.outputs) + SUPPLIES


CELLS = {
    cell.name: cell
    for cell in (
        Cell(
            "sip_maj3i_1",
            ("A", "B", "CI"),
            {"CO_N": "!((A&B) | (A&CI) | (B&CI))"},
            chain=("CI", "CO_N"),
            kit_equivalent=("sky130_fd_sc_hd__maj3_1", "sky130_fd_sc_hd__inv_1"),
            notes="mirror carry, CI on the devices nearest the output",
        ),
        Cell(
            "sip_maj3i_2",
            ("A", "B", "CI"),
            {"CO_N": "!((A&B) | (A&CI) | (B&CI))"},
            chain=("CI", "CO_N"),
            kit_equivalent=("sky130_fd_sc_hd__maj3_2", "sky130_fd_sc_hd__inv_2"),
            notes="as sip_maj3i_1, twice the drive",
        ),
        Cell(
            "sip_sumi_1",
            ("A", "B", "CI", "CO_N"),
            {"S_N": "!(((A|B|CI) & CO_N) | (A&B&CI))"},
            chain=("CI", "CO_N"),
            kit_equivalent=("sky130_fd_sc_hd__fa_1",),
            notes="mirror sum from the inverted carry",
        ),
        Cell(
            "sip_inc_1",
            ("A", "CI"),
            {"S": "(A^CI)", "CO_N": "!(A&CI)"},
            chain=("CI", "CO_N"),
            kit_equivalent=("sky130_fd_sc_hd__ha_1",),
        ),
        Cell(
            "sip_incb_1",
            ("A", "CI_N"),
            {"S": "(A^!CI_N)", "CO": "(A&!CI_N)"},
            chain=("CI_N", "CO"),
            kit_equivalent=("sky130_fd_sc_hd__ha_1",),
        ),
        Cell(
            "sip_prio_1",
            ("REQ", "KILL_IN"),
            {"GRANT": "(REQ&!KILL_IN)", "KILL_OUT_N": "!(REQ|KILL_IN)"},
            chain=("KILL_IN", "KILL_OUT_N"),
            kit_equivalent=("sky130_fd_sc_hd__nor2_1", "sky130_fd_sc_hd__nor2b_1"),
        ),
        Cell(
            "sip_priob_1",
            ("REQ", "KILL_IN_N"),
            {"GRANT": "(REQ&KILL_IN_N)", "KILL_OUT": "(REQ|!KILL_IN_N)"},
            chain=("KILL_IN_N", "KILL_OUT"),
            kit_equivalent=("sky130_fd_sc_hd__nor2_1", "sky130_fd_sc_hd__nor2b_1"),
        ),
        Cell(
            "sip_cbuf_2",
            ("A",),
            {"Y": "!A"},
            chain=("A", "Y"),
            kit_equivalent=("sky130_fd_sc_hd__inv_2",),
            notes="inverting carry repeater",
        ),
        Cell(
            "sip_cbuf_4",
            ("A",),
            {"Y": "!A"},
            chain=("A", "Y"),
            kit_equivalent=("sky130_fd_sc_hd__inv_4",),
            notes="as sip_cbuf_2, twice the drive",
        ),
    )
}
