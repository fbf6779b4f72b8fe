import os
import shutil
import subprocess
import sys
import zipfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
REPORT = "== sky130: hand design of scamp"

# left out of the copy that the wheel is built from
SKIPPED_AT_ROOT = {".git", "build", "spec", ".pytest_cache"}


def skip(folder, names):
    skipped = {name for name in names if name == "__pycache__" or name.endswith(".egg-info")}
    if Path(folder) == ROOT:
        skipped |= SKIPPED_AT_ROOT & set(names)
    return skipped


def run(command, cwd, environment=None):
    result = subprocess.run(command, cwd=cwd, env=environment, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    assert result.returncode == 0, (f"{' '.join(map(str, command))} exited {result.returncode}\n"
                                    f"{result.stdout[-3000:]}\n{result.stderr[-3000:]}")
    return result.stdout


def readme_example():
    text = (ROOT / "README.md").read_text()
    assert "\n## Python API\n" in text, "README.md has no Python API section"
    section = text.split("\n## Python API\n", 1)[1].split("\n## ", 1)[0]
    assert "```python\n" in section, "the Python API section of README.md has no python block"
    return section.split("```python\n", 1)[1].split("```", 1)[0]


def packaged(root):
    """Paths under sagprim/ that the wheel must hold, from the source tree."""
    sources = {path.relative_to(root).as_posix() for path in (root / "sagprim").rglob("*.py")
               if "__pycache__" not in path.parts}
    tables = {path.relative_to(root).as_posix() for path in (root / "sagprim" / "sizing" / "tables").glob("*/*.csv")}
    sizes = {path.relative_to(root).as_posix() for path in (root / "sagprim" / "blocks").glob("*/sizes/*.csv")}
    limits = {f"sagprim/limits/{path.name}" for path in (root / "signoff").glob("*.limits.toml")}
    return sources, tables, sizes, limits


def test_wheel_installs_and_runs(tmp_path, pdk_root):
    assert shutil.which("magic"), "magic is not on PATH"

    # BUILD
    # Build from a copy, since setuptools writes build/lib and sagprim.egg-info into the folder it
    # builds, and modules left in build/lib by an earlier build would end up in this wheel.
    source = tmp_path / "source"
    shutil.copytree(ROOT, source, ignore=skip)
    wheels = tmp_path / "wheels"
    run([sys.executable, "-m", "pip", "wheel", "--no-deps", "--no-input", "--disable-pip-version-check",
         "-w", wheels, "."], source)
    built = sorted(wheels.glob("sagprim-*.whl"))
    assert len(built) == 1, f"pip wheel wrote {[path.name for path in built]}"

    # WHEEL CONTENTS
    with zipfile.ZipFile(built[0]) as wheel:
        names = set(wheel.namelist())
    sources, tables, sizes, limits = packaged(source)
    assert tables, "no gm/Id tables under sagprim/sizing/tables"
    assert "sagprim/blocks/scamp/sizes/scamp_sky130.csv" in sizes, "no sky130 sizes table in the source"
    assert "sagprim/limits/scamp_sky130.limits.toml" in limits, "no sky130 limits file in signoff/"
    for kind, wanted in (("modules", sources), ("gm/Id tables", tables), ("sizes tables", sizes)):
        missing = sorted(wanted - names)
        assert not missing, f"{kind} missing from the wheel: {missing}"
    shipped = {name for name in names if name.startswith("sagprim/limits/")}
    assert shipped == limits, f"sagprim/limits in the wheel holds {sorted(shipped)}, signoff/ {sorted(limits)}"

    # FRESH ENVIRONMENT
    # numpy and klayout come from the running interpreter, so nothing is downloaded
    venv = tmp_path / "venv"
    run([sys.executable, "-m", "venv", "--system-site-packages", venv], tmp_path)
    python = venv / "bin" / "python"

    # Force the install, since pip skips a wheel whose version the running interpreter already
    # holds, as it does after .ci/run has installed the project.
    run([python, "-m", "pip", "install", "--no-deps", "--no-index", "--force-reinstall", "--no-input",
         "--disable-pip-version-check", built[0]], tmp_path)

    # Run from a folder that is neither the repository nor the environment, without PYTHONPATH,
    # so that only the installed copy can be imported.
    work = tmp_path / "work"
    work.mkdir()
    environment = {name: value for name, value in os.environ.items() if name != "PYTHONPATH"}
    environment["PDK_ROOT"] = pdk_root

    location = run([python, "-c", "import sagprim; print(sagprim.__file__)"], work, environment).strip()
    assert Path(location).resolve().is_relative_to(venv.resolve()), f"sagprim imported from {location}"

    # SIZING REPORT
    report = run([python, "-m", "sagprim.blocks.scamp.sizing", "--kit", "sky130"], work, environment)
    assert report.startswith(REPORT), f"the sizing report begins {report[:200]!r}"

    # README EXAMPLE
    example = work / "example.py"
    example.write_text(readme_example())
    output = run([python, example], work, environment)
    assert (work / "diffpair.gds").is_file(), "the README example wrote no diffpair.gds in its folder"
    assert not list(venv.rglob("*.gds")), "the README example wrote GDS into the environment"
    assert REPORT in output.splitlines(), "the README example printed no sizing report"
