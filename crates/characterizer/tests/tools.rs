// Tool checks of the written views
//
// OpenSTA, Yosys and Icarus Verilog read what the writers make of the sample cells.
// A tool that is missing, fails, warns or runs past its time limit fails the test.

use characterizer::liberty::{library_name, write_library};
use characterizer::model;
use characterizer::verilog::{specify_entry, write_cell};
use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};
use std::time::{Duration, Instant};

mod samples;

const TIME_LIMIT: Duration = Duration::from_secs(120);

/// Table entry of the Verilog delays: transition index, load index.
const TABLE_POINT: (usize, usize) = (2, 1);

fn folder(test: &str) -> PathBuf {
    let folder =
        std::env::temp_dir().join(format!("icsv-char-tools-{}-{test}", std::process::id()));
    fs::create_dir_all(&folder).unwrap();
    folder
}

/// Runs a tool in the folder and returns what it printed; panics if it cannot start, fails or runs too long.
fn run(folder: &Path, program: &str, arguments: &[&str]) -> String {
    eprintln!("  running {program} {}", arguments.join(" "));
    let stdout = folder.join(format!("{program}.out"));
    let stderr = folder.join(format!("{program}.err"));
    let mut child = Command::new(program)
        .args(arguments)
        .current_dir(folder)
        .stdin(Stdio::null())
        .stdout(fs::File::create(&stdout).unwrap())
        .stderr(fs::File::create(&stderr).unwrap())
        .spawn()
        .unwrap_or_else(|error| panic!("{program} cannot start (is it on PATH?): {error}"));
    let started = Instant::now();
    let status = loop {
        if let Some(status) = child.try_wait().unwrap() {
            break status;
        }
        if started.elapsed() > TIME_LIMIT {
            child.kill().unwrap();
            child.wait().unwrap();
            panic!("{program} ran past {} s", TIME_LIMIT.as_secs());
        }
        std::thread::sleep(Duration::from_millis(50));
    };
    let printed = fs::read_to_string(&stdout).unwrap() + &fs::read_to_string(&stderr).unwrap();
    assert!(
        status.success(),
        "{program} failed with {status}:\n{printed}"
    );
    printed
}

fn write_sample_library(folder: &Path) -> String {
    let corner = samples::corner();
    let name = library_name(&corner);
    let text = write_library(&name, &corner, &samples::library()).unwrap();
    fs::write(folder.join(format!("{name}.lib")), text).unwrap();
    name
}

#[test]
fn opensta_reads_the_library_without_warning() {
    let folder = folder("opensta");
    let name = write_sample_library(&folder);
    eprintln!("OpenSTA reads {name}.lib, reports every cell, times a path through three cells and reports power");

    // A path through the three logic cells exercises the delay, slew and driver tables.
    let netlist = "module chain (in, out);\n  input in;\n  output out;\n  wire a, b;\n  \
                   icsv_inv_1 u1 (.A(in), .Y(a));\n  icsv_nand2_1 u2 (.A(a), .B(in), .Y(b));\n  \
                   icsv_aoi21_1 u3 (.A1(b), .A2(a), .B1(in), .Y(out));\nendmodule\n";
    fs::write(folder.join("chain.v"), netlist).unwrap();
    let cells = samples::library()
        .iter()
        .map(|cell| cell.name.clone())
        .collect::<Vec<_>>()
        .join(" ");
    let script = format!(
        "read_liberty {name}.lib\n\
         foreach cell {{{cells}}} {{ report_lib_cell {name}/$cell }}\n\
         read_verilog chain.v\n\
         link_design chain\n\
         set_input_transition 0.05 [all_inputs]\n\
         set_load 0.01 [all_outputs]\n\
         report_checks -unconstrained -fields {{slew cap}} -digits 4\n\
         create_clock -name virtual -period 5\n\
         set_input_delay 1 -clock virtual [all_inputs]\n\
         report_power\n\
         exit\n"
    );
    fs::write(folder.join("read.tcl"), script).unwrap();
    let printed = run(
        &folder,
        "sta",
        &["-no_init", "-no_splash", "-exit", "read.tcl"],
    );
    eprintln!("{printed}");

    assert!(
        !printed.contains("Warning") && !printed.contains("Error") && !printed.contains("Critical"),
        "OpenSTA complained"
    );

    // OpenSTA stops the power report on a power table axis that it does not take
    assert!(
        printed.lines().any(|line| line.starts_with("Total ")),
        "no power report"
    );
    for cell in samples::library() {
        assert!(
            printed.contains(&format!("Cell {}", cell.name)),
            "no report of {}",
            cell.name
        );
    }
    for arc in ["A1 -> Y", "A2 -> Y", "B1 -> Y"] {
        assert!(printed.contains(arc), "no arc {arc}");
    }
    assert!(printed.contains("data arrival time"), "no timed path");
    fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn yosys_reads_the_library() {
    let folder = folder("yosys");
    let name = write_sample_library(&folder);
    eprintln!("Yosys reads {name}.lib as cells, then as logic");
    let library = format!("{name}.lib");
    let count = samples::library().len();
    for command in [
        format!("read_liberty -lib {library}"),
        format!("read_liberty -ignore_miss_func {library}; ls"),
    ] {
        let printed = run(&folder, "yosys", &["-p", &command]);
        assert!(
            !printed.to_lowercase().contains("warning") && !printed.contains("ERROR"),
            "Yosys complained:\n{printed}"
        );
        assert!(
            printed.contains(&format!("Imported {count} cell types from liberty file.")),
            "Yosys took another count:\n{printed}"
        );
    }

    // Cells read as blackboxes are not listed, so the names are checked on the second reading.
    let printed = fs::read_to_string(folder.join("yosys.out")).unwrap();
    for cell in samples::library() {
        assert!(
            printed.lines().any(|line| line.trim() == cell.name),
            "Yosys lists no module {}:\n{printed}",
            cell.name
        );
    }
    fs::remove_dir_all(&folder).unwrap();
}

/// Checks each logic cell's truth table and the inverter's two delays in simulation.
fn testbench() -> String {
    let inverter = samples::inverter();
    let delay = specify_entry(&inverter.outputs[0].arcs[0], TABLE_POINT).unwrap();
    format!(
        r#"// Test bench of the sample cells
`timescale 1ns/1ps
module bench;
  reg a, b, c;
  wire inv_y, nand_y, aoi_y, hi, lo;
  integer errors = 0;
  integer code;
  real edge_time;
  icsv_inv_1 inverter (.A(a), .Y(inv_y));
  icsv_nand2_1 nand2 (.A(a), .B(b), .Y(nand_y));
  icsv_aoi21_1 aoi21 (.A1(a), .A2(b), .B1(c), .Y(aoi_y));
  icsv_conb_1 tie (.HI(hi), .LO(lo));
  icsv_tap tap ();
  initial begin
    for (code = 0; code < 8; code = code + 1) begin
      {{a, b, c}} = code;
      #10;
      if (inv_y !== ~a || nand_y !== ~(a & b) || aoi_y !== ~((a & b) | c)) begin
        errors = errors + 1;
        $display("MISMATCH a=%b b=%b c=%b: inv %b nand %b aoi %b", a, b, c, inv_y, nand_y, aoi_y);
      end
    end
    if (hi !== 1'b1 || lo !== 1'b0) begin
      errors = errors + 1;
      $display("MISMATCH tie: HI %b LO %b", hi, lo);
    end
    a = 0;
    #10 a = 1;
    edge_time = $realtime;
    @(negedge inv_y);
    $display("FALL %0.4f", $realtime - edge_time);
    #10 a = 0;
    edge_time = $realtime;
    @(posedge inv_y);
    $display("RISE %0.4f", $realtime - edge_time);
    $display("ERRORS %0d", errors);
    $finish;
  end
endmodule
// Expected: fall {fall} ns, rise {rise} ns
"#,
        fall = delay.fall_ns,
        rise = delay.rise_ns
    )
}

fn printed_delay(printed: &str, label: &str) -> f64 {
    printed
        .lines()
        .find_map(|line| line.strip_prefix(label))
        .unwrap_or_else(|| panic!("the bench printed no {label}:\n{printed}"))
        .trim()
        .parse()
        .unwrap()
}

#[test]
fn icarus_compiles_and_simulates_the_modules() {
    let folder = folder("icarus");
    eprintln!("writing one module for each sample cell at table point {TABLE_POINT:?}");
    let mut files = Vec::new();
    for cell in samples::library() {
        let file = format!("{}.v", cell.name);
        fs::write(folder.join(&file), write_cell(&cell, TABLE_POINT).unwrap()).unwrap();
        files.push(file);
    }
    fs::write(folder.join("bench.v"), testbench()).unwrap();

    eprintln!("compiling each module alone, then the bench with specify paths on");
    for file in &files {
        let printed = run(
            &folder,
            "iverilog",
            &["-Wall", "-gspecify", "-o", "alone.vvp", file],
        );
        assert!(
            printed.trim().is_empty(),
            "iverilog printed for {file}:\n{printed}"
        );
    }
    let mut arguments = vec!["-Wall", "-gspecify", "-o", "bench.vvp", "bench.v"];
    arguments.extend(files.iter().map(String::as_str));
    let printed = run(&folder, "iverilog", &arguments);
    assert!(printed.trim().is_empty(), "iverilog printed:\n{printed}");

    eprintln!("simulating: truth tables, then the inverter's delays");
    let printed = run(&folder, "vvp", &["-n", "bench.vvp"]);
    eprintln!("{printed}");
    assert!(printed.contains("ERRORS 0"), "the bench found errors");
    let inverter = samples::inverter();
    let arc: &model::Arc = &inverter.outputs[0].arcs[0];
    let (transition, load) = TABLE_POINT;
    // The simulator keeps delays to the 1 ps precision of the timescale.
    for (label, table) in [("FALL", &arc.cell_fall), ("RISE", &arc.cell_rise)] {
        let expected = table.values[transition][load];
        let simulated = printed_delay(&printed, label);
        eprintln!("  {label}: simulated {simulated} ns, table {expected} ns");
        assert!(
            (simulated - expected).abs() <= 0.0005 + 1e-9,
            "{label} delay {simulated} ns is not the table's {expected} ns"
        );
    }
    fs::remove_dir_all(&folder).unwrap();
}
