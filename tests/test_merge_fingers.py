import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout/merge_fingers.py"

SCHEMATIC = ".subckt core VDD VSS D G\n.ends core\n"


def netlist(fingers, ports="D VSS G VDD"):
    lines = [f".subckt core {ports}"]
    for index in range(fingers):
        ends = "D G VSS" if index % 2 else "VSS G D"
        lines.append(f"X{index} {ends} VSS sg13_hv_nmos ad=1p pd=1u as=1p ps=1u w=10u l=0.45u")
    lines.append("X900 VDD G D VDD sg13_hv_pmos ad=1p pd=1u as=1p ps=1u w=2u l=0.4u")
    lines.append("C0 D G 3.5f")
    lines.append("C1 scrap D 0.2f")
    lines.append(".ends core")
    return "\n".join(lines) + "\n"


def merge(tmp_path, text, fingers=4):
    extracted = tmp_path / "extracted.spice"
    schematic = tmp_path / "schematic.spice"
    merged = tmp_path / "merged.spice"
    extracted.write_text(text)
    schematic.write_text(SCHEMATIC)
    result = subprocess.run([sys.executable, str(SCRIPT), str(extracted), str(merged),
                             "--fingers", str(fingers), "--schematic", str(schematic)],
                            capture_output=True, text=True)
    return result, merged


def test_fingers_of_both_orientations_become_groups(tmp_path):
    result, merged = merge(tmp_path, netlist(8))
    assert result.returncode == 0, result.stderr
    lines = merged.read_text().splitlines()
    groups = [line for line in lines if "sg13_hv_nmos" in line]
    assert groups == [f"XM{index} D G VSS VSS sg13_hv_nmos w=40u l=0.45u ng=4" for index in range(2)]
    assert sum("sg13_hv_pmos" in line for line in lines) == 1
    assert "C0 D G 3.5f" in lines


def test_port_order_follows_the_schematic(tmp_path):
    result, merged = merge(tmp_path, netlist(4))
    assert result.returncode == 0, result.stderr
    assert merged.read_text().splitlines()[0] == ".subckt core VDD VSS D G"


def test_capacitor_only_net_gets_a_path_to_ground(tmp_path):
    result, merged = merge(tmp_path, netlist(4))
    lines = merged.read_text().splitlines()
    assert [line for line in lines if line.startswith("Rfloat")] == ["Rfloat0 scrap 0 1e15"]


def test_finger_count_not_a_multiple_fails(tmp_path):
    result, _ = merge(tmp_path, netlist(6))
    assert result.returncode != 0
    assert "no multiple of 4" in result.stderr


def test_ports_unlike_the_schematic_fail(tmp_path):
    result, _ = merge(tmp_path, netlist(4, ports="D VSS G"))
    assert result.returncode != 0


def test_missing_netlist_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.spice"),
                             str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert result.returncode != 0
