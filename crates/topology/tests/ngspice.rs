mod common;

use std::collections::BTreeMap;
use std::fmt::Write;
use std::process::Command;

use topology::Netlist;

use common::latch;

// Write 1, hold it while D falls, read it, then the same for 0. Z has 10 fF and 100 kOhm to
// 0.6 V, so it settles at mid-rail while the read is off.
const STIMULUS: &str = "
X1 d we re z vdd 0 ix_lat_x1
Vdd vdd 0 1.2
Vwe we 0 PWL(0 1.2 2n 1.2 2.05n 0 9n 0 9.05n 1.2 11n 1.2 11.05n 0)
Vd d 0 PWL(0 0 0.5n 0 0.55n 1.2 3n 1.2 3.05n 0 12n 0 12.05n 1.2)
Vre re 0 PWL(0 0 5n 0 5.05n 1.2 8n 1.2 8.05n 0 14n 0 14.05n 1.2 17n 1.2 17.05n 0)
Cload z 0 10f
Rmid z mid 100k
Vmid mid 0 0.6
.control
set num_threads=1
set rndseed=1
tran 10p 24n
meas tran q_write1 find v(x1.q) at=1.9n
meas tran q_hold1 find v(x1.q) at=4.9n
meas tran z_off1 find v(z) at=4.9n
meas tran z_read1 find v(z) at=7.9n
meas tran q_write0 find v(x1.q) at=10.9n
meas tran q_hold0 find v(x1.q) at=13.9n
meas tran z_read0 find v(z) at=16.9n
meas tran z_off0 find v(z) at=23.9n
quit
.endc
.end
";

fn deck(netlist: &Netlist, kit: &str) -> String {
    let mut text = String::new();
    writeln!(text, "{} write hold read", netlist.name).unwrap();
    writeln!(
        text,
        ".lib {kit}/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt"
    )
    .unwrap();
    writeln!(text, ".subckt {} {}", netlist.name, netlist.ports.join(" ")).unwrap();

    // The kit models are subcircuits, so each device becomes an X instance.
    for device in &netlist.devices {
        writeln!(
            text,
            "X{} {} {} {} {} {} w={}u l={}u",
            device.name,
            device.drain,
            device.gate,
            device.source,
            device.bulk,
            device.model,
            device.width_um,
            device.length_um
        )
        .unwrap();
    }
    writeln!(text, ".ends").unwrap();
    text.push_str(STIMULUS);
    text
}

fn measures(output: &str) -> BTreeMap<String, f64> {
    output
        .lines()
        .filter_map(|line| {
            let (name, value) = line.split_once('=')?;
            let name = name.trim();
            if !name.starts_with("q_") && !name.starts_with("z_") {
                return None;
            }
            Some((name.to_string(), value.trim().parse().ok()?))
        })
        .collect()
}

#[test]
fn latch_writes_holds_and_reads_in_ngspice() {
    let pdk_root = std::env::var("PDK_ROOT").expect("PDK_ROOT must be set");
    let kit = format!("{pdk_root}/ihp-sg13g2");
    let directory = std::env::temp_dir().join(format!("ixbank-topology-{}", std::process::id()));
    std::fs::create_dir_all(&directory).unwrap();
    std::fs::write(
        directory.join(".spiceinit"),
        format!("osdi '{kit}/libs.tech/ngspice/osdi/psp103.osdi'\n"),
    )
    .unwrap();
    std::fs::write(directory.join("deck.sp"), deck(&latch(), &kit)).unwrap();

    let run = Command::new("ngspice")
        .arg("-b")
        .arg("deck.sp")
        .current_dir(&directory)
        .output()
        .unwrap();
    let output =
        String::from_utf8_lossy(&run.stdout).to_string() + &String::from_utf8_lossy(&run.stderr);
    assert!(run.status.success(), "ngspice failed:\n{output}");
    std::fs::remove_dir_all(&directory).unwrap();

    let values = measures(&output);
    let value = |name: &str| {
        *values
            .get(name)
            .unwrap_or_else(|| panic!("no measure {name} in:\n{output}"))
    };
    assert!(value("q_write1") > 1.1, "{values:?}");
    assert!(value("q_hold1") > 1.1, "{values:?}");
    assert!(value("q_write0") < 0.1, "{values:?}");
    assert!(value("q_hold0") < 0.1, "{values:?}");
    assert!(value("z_read1") > 1.0, "{values:?}");
    assert!(value("z_read0") < 0.2, "{values:?}");
    assert!((value("z_off1") - 0.6).abs() < 0.05, "{values:?}");
    assert!((value("z_off0") - 0.6).abs() < 0.05, "{values:?}");
}
