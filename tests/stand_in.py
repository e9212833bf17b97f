import os

from anpitch.layout.kit import KIT_NAME


def stand_in_ngspice(tmp_path, monkeypatch, body, netlist, header=None, vdd=1.2, vddio=3.3):
    """An ngspice on PATH that runs the shell lines of body, in the environment that sign-off gives a command bench
    at its typical corner. The runs folder of the bench is returned."""
    program = tmp_path / "bin" / "ngspice"
    program.parent.mkdir()
    program.write_text(f"#!/bin/sh\n{body}")
    program.chmod(0o755)
    spiceinit = tmp_path / "pdk" / KIT_NAME / "libs.tech" / "ngspice" / ".spiceinit"
    spiceinit.parent.mkdir(parents=True)
    spiceinit.write_text("set ngbehavior=hsa\n")
    values = {"PATH": f"{program.parent}{os.pathsep}{os.environ['PATH']}", "PDK_ROOT": str(tmp_path / "pdk"),
              "SIGNOFF_CORNER": "typical", "SIGNOFF_PROCESS": "tt", "SIGNOFF_TEMP": "27", "SIGNOFF_VDD": f"{vdd:g}",
              "SIGNOFF_VDDIO": f"{vddio:g}", "SIGNOFF_RES": "typ",
              "SIGNOFF_HEADER": str(header or tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(netlist),
              "SIGNOFF_DIR": str(tmp_path / "signoff")}
    for variable, value in values.items():
        monkeypatch.setenv(variable, value)
    return tmp_path / "signoff" / "runs"
