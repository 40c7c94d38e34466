//! `evalflop lef-check LEF GDS...`: every LEF pin must equal its pin's shapes in the layout.
//! Exit 0: the LEF agrees with the layout; 1: problems, one line each, naming cell and pin;
//! 2: an input is missing or does not read (a cut LEF or GDS among them), the message naming the file.

pub fn check(args: &[String]) -> i32 {
    let [lef, gdss @ ..] = args else {
        eprintln!("usage: evalflop lef-check LEF GDS...");
        return 2;
    };
    if gdss.is_empty() {
        eprintln!("usage: evalflop lef-check LEF GDS... (no GDS given)");
        return 2;
    }
    let text = match std::fs::read_to_string(lef) {
        Ok(t) => t,
        Err(e) => {
            eprintln!("evalflop lef-check: {lef}: {e}");
            return 2;
        }
    };
    match views::read_lef(&text) {
        Ok(m) if m.is_empty() => {
            eprintln!("evalflop lef-check: {lef}: no MACRO in the LEF");
            return 2;
        }
        Ok(_) => {}
        Err(e) => {
            eprintln!("evalflop lef-check: {lef}: {e}");
            return 2;
        }
    }
    let mut cells = Vec::new();
    for g in gdss {
        match gds::read_file(g) {
            Ok(lib) if lib.cells.is_empty() => {
                eprintln!("evalflop lef-check: {g}: no cell in the GDS");
                return 2;
            }
            Ok(lib) => cells.extend(lib.cells),
            Err(e) => {
                // gds::read_file names the file
                eprintln!("evalflop lef-check: {e}");
                return 2;
            }
        }
    }
    let errs = views::check_lef_against_gds(&text, &cells);
    for e in &errs {
        println!("{e}");
    }
    println!("{lef}: {} problem(s) against {} layout cell(s)", errs.len(), cells.len());
    (!errs.is_empty()) as i32
}
