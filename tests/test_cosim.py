import pytest

from gibrax import cosim
from gibrax.bench import BenchError


def test_controller_builds(tmp_path):
    library = cosim.build_controller(tmp_path / "cosim")
    assert library.is_file() and library.stat().st_size > 10000


def test_broken_wrapper_fails(tmp_path, monkeypatch):
    broken = tmp_path / "gibrax_cosim.v"
    broken.write_text("module gibrax_cosim(input logic a; endmodule\n")
    monkeypatch.setattr(cosim, "WRAPPER", broken)
    with pytest.raises(BenchError, match="did not build"):
        cosim.build_controller(tmp_path / "cosim")
