import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_pump_schematics_match_their_generator(tmp_path):
    script = (ROOT / "xschem" / "pumps.py").read_text()
    copy = tmp_path / "pumps.py"
    copy.write_text(script)
    subprocess.run([sys.executable, str(copy)], check=True)
    for cell in ("mainpump", "auxpump"):
        assert (tmp_path / f"{cell}.sch").read_text() == (ROOT / "xschem" / f"{cell}.sch").read_text()


def test_clock_generator_schematic_matches_its_generator(tmp_path):
    output = tmp_path / "clkgen.sch"
    subprocess.run([sys.executable, str(ROOT / "xschem" / "clkgen.py"), str(output)], check=True)
    assert output.read_text() == (ROOT / "xschem" / "clkgen.sch").read_text()


def test_divider_and_comparator_schematics_match_their_generator(tmp_path):
    subprocess.run([sys.executable, str(ROOT / "xschem" / "divcomp.py"), str(tmp_path)], check=True)
    for cell in ("divider", "comparator"):
        assert (tmp_path / f"{cell}.sch").read_text() == (ROOT / "xschem" / f"{cell}.sch").read_text()
