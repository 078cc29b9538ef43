"""lo_ctrl in the settling run, through d_cosim and Icarus."""

import re
import shutil
import subprocess

from benches.loop.netlist import BenchError
from sim.ngspice import ROOT

INPUTS = ("clk", "rst_n", "ref_ok", "fb_ok", "fb4", "amp_hi", "far", "vc_lo", "vc_hi")
OUTPUTS = ("hold", "cp_en", "far_clr", "lock", "band0", "band1", "band2", "trim0", "trim1", "trim2", "trim3", "trim4")
DRIVEN = ("hold", "cp_en", "far_clr")
START_LEFT = 24
CLOCK_RATIO = 4    # reference cycles a logic clock

WRAPPER = """`timescale 1ps/1ps
module loop_logic (
  input  logic clk, rst_n, ref_ok, fb_ok, fb4, amp_hi, far, vc_lo, vc_hi,
  output logic hold, cp_en, far_clr, lock, band0, band1, band2, trim0, trim1, trim2, trim3, trim4
);
  logic       spi_miso, bias_en;
  logic [2:0] band;
  logic [4:0] trim;
  logic [3:0] p;
  logic [1:0] cp_code;

  // POWER-ON RESET
  // rst_n is low from time zero and no clock runs while it is low, so Icarus would see no falling
  // edge and every register that the preset leaves alone would stay unknown. The reset falls here
  // 1 ps after the start instead.
  logic started = 1'b0;
  initial #1 started = 1'b1;
  wire  reset_n = rst_n || !started;

  lo_ctrl dut (
    .clk, .rst_n(reset_n), .ref_ok, .fb_ok, .fb4, .amp_hi, .far, .vc_lo, .vc_hi,
    .spi_sclk(1'b0), .spi_csb(1'b1), .spi_mosi(1'b0), .spi_miso,
    .band, .trim, .p, .cp_code, .hold, .cp_en, .far_clr, .bias_en, .lock
  );

  assign {{band2, band1, band0}} = band;
  assign {{trim4, trim3, trim2, trim1, trim0}} = trim;

  // PRESET
  // The registers are set as a manual set-up leaves them and the start-up wait is cut to its last
  // {left} clocks, so that the run is spent in acquisition and the lock count. The reference gap
  // that the reset leaves clears the timer until it has passed the synchroniser, so the preset is
  // held until then.
  initial begin
    @(posedge reset_n);
    force dut.cal_en = 1'b0;
    force dut.band_reg = 3'd{band};
    force dut.timer = 10'd{timer};
    wait (dut.gap_seen === 1'b0);
    @(negedge clk);
    release dut.cal_en;
    release dut.band_reg;
    release dut.timer;
  end
endmodule
"""


def build(folder, band, start_cycles=263):
    """Compile lo_ctrl with the preset wrapper into folder and return the vvp file's name."""
    if shutil.which("iverilog") is None:
        raise BenchError("iverilog is not installed, so lo_ctrl cannot run in the settling run")
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not any(path.name == "lo_ctrl.sv" for path in sources):
        raise BenchError("rtl/lo_ctrl.sv is missing")
    wrapper = folder / "loop_logic.sv"
    wrapper.write_text(WRAPPER.format(left=START_LEFT, band=band, timer=start_cycles - START_LEFT))
    output = folder / "loop_logic.vvp"
    proc = subprocess.run(["iverilog", "-g2012", "-o", str(output), "-s", "loop_logic", str(wrapper),
                           *map(str, sources)], capture_output=True, text=True)
    if proc.returncode != 0:
        raise BenchError(f"iverilog failed on lo_ctrl:\n{proc.stderr[-2000:]}")
    return output.name


def netlist(vvp, vddl):
    """The logic between bridges, on the bench's nets."""
    return "\n".join([
        "",
        "* LO_CTRL",
        f"Alogic_in [{' '.join(INPUTS)}] [{' '.join(f'{name}_d' for name in INPUTS)}] logic_in",
        f".model logic_in adc_bridge(in_low={vddl / 2} in_high={vddl / 2} rise_delay=1e-12 fall_delay=1e-12)",
        f"Alogic [{' '.join(f'{name}_d' for name in INPUTS)}] [{' '.join(f'{name}_q' for name in OUTPUTS)}] null lo_ctrl",
        f".model lo_ctrl d_cosim simulation=\"ivlng\" sim_args=[\"./{vvp}\"] delay=1e-12",
        f"Alogic_out [{' '.join(f'{name}_q' for name in OUTPUTS)}] "
        f"[{' '.join(f'{name}_logic' for name in OUTPUTS)}] logic_out",
        f".model logic_out dac_bridge(out_low=0 out_high={vddl} out_undef={vddl / 2} t_rise=50p t_fall=50p)",
        *[f"R{name}_logic {name}_logic {name} 1k" for name in DRIVEN],
        *[f"R{name}_logic {name}_logic 0 1g" for name in OUTPUTS if name not in DRIVEN]])


def lock_clocks(source=None):
    """Logic clocks from cp_en to lo_ctrl's lock output when the lock count is never restarted: the
    acquisition wait and the lock count, as rtl/lo_ctrl.sv sets them."""
    text = (ROOT / "rtl" / "lo_ctrl.sv").read_text() if source is None else source
    counts = {}
    for name in ("AcquireCycles", "LockCycles"):
        found = re.findall(rf"localparam\s+int\s+{name}\s*=\s*(\d+)\s*;", text)
        if len(found) != 1:
            raise BenchError(f"{len(found)} values of {name} in lo_ctrl")
        counts[name] = int(found[0])
    return counts["AcquireCycles"] + counts["LockCycles"]
