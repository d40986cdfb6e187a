from scripts import deser_bench, spice_env


def test_every_sample_arrives_in_order_at_typical(tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text(spice_env.header("tt"))
    includes = [f".include {deser_bench.ROOT / 'circuits' / (name + '.sp')}"
                for name in deser_bench.BLOCKS]
    netlist.write_text("\n".join(includes) + "\n" + spice_env.kit_cells(deser_bench.KIT))
    run_dir = tmp_path / "run"
    run_dir.mkdir()
    result = deser_bench.run_deser(run_dir, header, netlist, ring_ghz=2.0)
    assert result["checked"] >= 192
    assert result["errors"] == 0
