import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="session")
def typical(tmp_path_factory):
    """A typical-corner model header and an ngspice start-up folder, as the sign-off benches get them."""
    folder = tmp_path_factory.mktemp("typical")
    library = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.is_file():
        raise FileNotFoundError(f"no SKY130 model library at {library}")
    (folder / "header.spice").write_text(f".lib {library} tt\n.temp 27\n.param vdd=1.8\n")
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n")
    return {"header": folder / "header.spice", "env": dict(os.environ, SPICE_USERINIT_DIR=str(folder)), "folder": folder}
