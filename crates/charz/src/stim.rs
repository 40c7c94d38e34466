//! Pseudo-random stimulus bits, written to a file that both the Verilog bench and the
//! ngspice deck generator read (the one source of the stimulus).
use crate::Result;
use std::path::Path;

/// Fibonacci LFSR x^16 + x^14 + x^13 + x^11 + 1 (maximal length), output = bit 0.
pub fn lfsr16(seed: u16, n: usize) -> Vec<u8> {
    let mut s = if seed == 0 { 0xACE1 } else { seed };
    let mut v = Vec::with_capacity(n);
    for _ in 0..n {
        v.push((s & 1) as u8);
        let b = (s ^ (s >> 2) ^ (s >> 3) ^ (s >> 5)) & 1;
        s = (s >> 1) | (b << 15);
    }
    v
}

/// Phase distance between the streams of [`stream`]: three streams of up to 20000 bits never
/// share a bit position of the sequence. Not a third of the period (21845): the shifts by
/// 0, 21845 and 43690 of an m-sequence add up to zero (x^21845 is a cube root of unity in
/// GF(2^16)), so those three streams would never show an odd number of ones.
pub const STREAM_STRIDE: usize = 20000;

/// Stimulus stream `index` of a bench with several data inputs (D, or A B, or D0 D1 S): the
/// LFSR sequence of [`lfsr16`] from `seed`, entered `index * STREAM_STRIDE` bits later.
/// Stream 0 is `lfsr16(seed, n)` itself, so single-input cells see the same D bits as before.
pub fn stream(seed: u16, index: usize, n: usize) -> Vec<u8> {
    let skip = (index * STREAM_STRIDE) % 65535;
    let mut v = lfsr16(seed, skip + n);
    v.drain(..skip);
    v
}

/// Writes one bit per line, with a `//` header that $readmemb skips.
pub fn write(path: &Path, bits: &[u8], what: &str) -> Result<()> {
    let mut s = format!("// {what}\n");
    for b in bits {
        s.push_str(if *b == 0 { "0\n" } else { "1\n" });
    }
    std::fs::write(path, s).map_err(|e| format!("{}: {e}", path.display()))
}

/// Reads a file written by [`write`].
pub fn read(path: &Path) -> Result<Vec<u8>> {
    let t = std::fs::read_to_string(path).map_err(|e| format!("{}: {e}", path.display()))?;
    let mut v = Vec::new();
    for l in t.lines() {
        let l = l.trim();
        if l.is_empty() || l.starts_with("//") {
            continue;
        }
        match l {
            "0" => v.push(0),
            "1" => v.push(1),
            _ => return Err(format!("{}: bad stimulus line {l:?}", path.display())),
        }
    }
    Ok(v)
}

#[cfg(test)]
mod tests {
    #[test]
    fn lfsr_period_and_balance() {
        let v = super::lfsr16(0xACE1, 65535 * 2);
        assert_eq!(&v[..100], &v[65535..65635]);
        let ones: usize = v[..65535].iter().map(|b| *b as usize).sum();
        assert_eq!(ones, 32768);
    }

    #[test]
    fn streams_are_distinct_and_cover_every_input_combination() {
        // the post-layout bench: 80 cycles, seed 0xACE1, up to three data inputs (D0 D1 S)
        let s: Vec<Vec<u8>> = (0..3).map(|i| super::stream(0xACE1, i, 80)).collect();
        assert_eq!(s[0], super::lfsr16(0xACE1, 80));
        assert_ne!(s[0], s[1]);
        assert_ne!(s[1], s[2]);
        let mut seen = [0usize; 8];
        for k in 0..80 {
            seen[(s[0][k] | s[1][k] << 1 | s[2][k] << 2) as usize] += 1;
        }
        assert!(seen.iter().all(|&c| c >= 4), "combinations of (D0, D1, S): {seen:?}");
        // every input toggles often, independently of the others
        for i in 0..3 {
            assert!(s[i].windows(2).filter(|w| w[0] != w[1]).count() >= 25);
        }
    }
}
