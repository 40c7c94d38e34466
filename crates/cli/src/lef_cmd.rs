//! `evalflop lef-check LEF GDS...`: every LEF pin must lie on its pin's Metal1 shape in the layout.
//! `evalflop lef-move-pin LEF CELL PIN DX OUT`: writes a damaged copy with one pin moved (for the
//! damaged-copy test; the check above must catch it).

pub fn check(args: &[String]) -> i32 {
    let [lef, gdss @ ..] = args else {
        eprintln!("usage: evalflop lef-check LEF GDS...");
        return 2;
    };
    let text = match std::fs::read_to_string(lef) {
        Ok(t) => t,
        Err(e) => {
            eprintln!("{lef}: {e}");
            return 2;
        }
    };
    let mut cells = Vec::new();
    for g in gdss {
        match gds::read_file(g) {
            Ok(lib) => cells.extend(lib.cells),
            Err(e) => {
                eprintln!("{g}: {e}");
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

pub fn move_pin(args: &[String]) -> i32 {
    let [lef, cell, pin, dx, out] = args else {
        eprintln!("usage: evalflop lef-move-pin LEF CELL PIN DX_NM OUT");
        return 2;
    };
    let run = || -> Result<(), String> {
        let text = std::fs::read_to_string(lef).map_err(|e| e.to_string())?;
        let dx: i64 = dx.parse().map_err(|_| format!("bad DX {dx}"))?;
        let mut macros = views::read_lef(&text)?;
        let m = macros.iter_mut().find(|m| &m.name == cell).ok_or(format!("no macro {cell}"))?;
        let p = m.pins.iter_mut().find(|p| &p.name == pin).ok_or(format!("no pin {pin}"))?;
        for (_, r) in p.rects.iter_mut() {
            *r = geom::Rect::new(r.x0 + dx, r.y0, r.x1 + dx, r.y1);
        }
        std::fs::write(out, views::write_lef(&macros)).map_err(|e| e.to_string())
    };
    match run() {
        Ok(()) => 0,
        Err(e) => {
            eprintln!("evalflop lef-move-pin: {e}");
            2
        }
    }
}
