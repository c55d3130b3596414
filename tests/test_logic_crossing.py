import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
MODEL = ROOT / "benches" / "logic_crossing.sv"
TRIALS = 400

BENCH = """`timescale 1ns / 1fs
module crossing_tb #(
    parameter bit FALLING = 1'b0,
    parameter int TRIALS = 400
);
    logic clock = FALLING;
    logic reset_n = 1'b0;
    logic [0:0] data = 1'b0;
    logic [0:0] synced;
    real offset;
    integer newer = 0;
    integer k;

    synchronizer #(.WIDTH(1), .FALLING(FALLING)) dut (.clock(clock), .reset_n(reset_n), .data(data), .synced(synced));

    initial begin
        if (!$value$plusargs("offset=%f", offset))
            offset = 0.0;
        #1 reset_n = 1'b1;
        for (k = 0; k < TRIALS; k++) begin
            #10;
            fork
                #(5.0 + offset) data = !data;
                #5 clock = !FALLING;
            join
            #1 if (dut.capture === data) newer = newer + 1;
            #1 clock = FALLING;
            #3;
        end
        $display("newer %0d of %0d", newer, k);
        $finish;
    end
endmodule
"""


def newer(tmp_path, offset_ns, falling=False):
    for name in ("iverilog", "vvp"):
        if shutil.which(name) is None:
            pytest.fail(f"{name} is not on PATH")
    source = tmp_path / "crossing_tb.sv"
    source.write_text(BENCH)
    binary = tmp_path / "crossing.vvp"
    subprocess.run(["iverilog", "-g2012", f"-Pcrossing_tb.FALLING={int(falling)}", f"-Pcrossing_tb.TRIALS={TRIALS}",
                    "-o", str(binary), str(source), str(MODEL)], check=True)
    result = subprocess.run(["vvp", "-n", str(binary), f"+offset={offset_ns}"], capture_output=True, text=True,
                            check=True)
    match = re.search(r"newer (\d+) of (\d+)", result.stdout)
    assert match, result.stdout
    assert int(match.group(2)) == TRIALS
    return int(match.group(1))


def test_change_well_before_the_edge_is_taken(tmp_path):
    assert newer(tmp_path, -0.1) == TRIALS


def test_change_well_after_the_edge_is_not_taken(tmp_path):
    assert newer(tmp_path, 0.1) == 0


@pytest.mark.parametrize("offset", [-0.01, 0.0, 0.01])
def test_change_inside_the_aperture_goes_either_way(tmp_path, offset):
    count = newer(tmp_path, offset)
    assert 0.3 * TRIALS < count < 0.7 * TRIALS


def test_falling_edge_flop(tmp_path):
    assert newer(tmp_path, -0.1, falling=True) == TRIALS
    assert newer(tmp_path, 0.1, falling=True) == 0
    assert 0.3 * TRIALS < newer(tmp_path, 0.005, falling=True) < 0.7 * TRIALS
