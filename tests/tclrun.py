# ==============================================================================
# tclrun.py  -  run a bench library's procs in tclsh
# ==============================================================================
import subprocess


def tcl(library, script, tmp_path):
    path = tmp_path / "case.tcl"
    path.write_text(f"source {{{library}}}\n{script}\n")
    return subprocess.run(["tclsh", str(path)], capture_output=True, text=True, cwd=tmp_path)


def value(library, script, tmp_path):
    done = tcl(library, f"puts [{script}]", tmp_path)
    assert done.returncode == 0, done.stderr
    return done.stdout.strip()
