//! Small Manhattan region arithmetic on rectangle sets: difference and coverage, exact on integer nm.
//! Sizes here are a cell's worth of rectangles (hundreds), so a compressed-grid sweep is enough.

use geom::Rect;

fn grid(a: &[Rect], b: &[Rect]) -> (Vec<i64>, Vec<i64>) {
    let mut xs: Vec<i64> = a.iter().chain(b).flat_map(|r| [r.x0, r.x1]).collect();
    let mut ys: Vec<i64> = a.iter().chain(b).flat_map(|r| [r.y0, r.y1]).collect();
    xs.sort_unstable();
    xs.dedup();
    ys.sort_unstable();
    ys.dedup();
    (xs, ys)
}

/// Grid cells (i, j) of the compressed grid covered by the union of `rs`.
fn mark(rs: &[Rect], xs: &[i64], ys: &[i64]) -> Vec<bool> {
    let nx = xs.len().saturating_sub(1);
    let ny = ys.len().saturating_sub(1);
    let mut m = vec![false; nx * ny];
    for r in rs {
        if r.x0 >= r.x1 || r.y0 >= r.y1 {
            continue;
        }
        let i0 = xs.binary_search(&r.x0).unwrap();
        let i1 = xs.binary_search(&r.x1).unwrap();
        let j0 = ys.binary_search(&r.y0).unwrap();
        let j1 = ys.binary_search(&r.y1).unwrap();
        for j in j0..j1 {
            for i in i0..i1 {
                m[j * nx + i] = true;
            }
        }
    }
    m
}

/// The area of union(a) not in union(b), as disjoint rectangles in a canonical order
/// (maximal horizontal strips, then merged vertically where they have the same x extent).
pub fn difference(a: &[Rect], b: &[Rect]) -> Vec<Rect> {
    let (xs, ys) = grid(a, b);
    if xs.len() < 2 || ys.len() < 2 {
        return Vec::new();
    }
    let nx = xs.len() - 1;
    let ny = ys.len() - 1;
    let ma = mark(a, &xs, &ys);
    let mb = mark(b, &xs, &ys);
    // Horizontal strips per row, then merge rows with identical strips downward-up.
    let mut open: Vec<Rect> = Vec::new(); // strips that may still grow upward
    let mut done: Vec<Rect> = Vec::new();
    for j in 0..ny {
        let mut row = Vec::new();
        let mut i = 0;
        while i < nx {
            if ma[j * nx + i] && !mb[j * nx + i] {
                let s = i;
                while i < nx && ma[j * nx + i] && !mb[j * nx + i] {
                    i += 1;
                }
                row.push((xs[s], xs[i]));
            } else {
                i += 1;
            }
        }
        let mut next_open = Vec::new();
        for r in open.drain(..) {
            if r.y1 == ys[j] {
                if let Some(k) = row.iter().position(|&(x0, x1)| x0 == r.x0 && x1 == r.x1) {
                    row.remove(k);
                    next_open.push(Rect::new(r.x0, r.y0, r.x1, ys[j + 1]));
                    continue;
                }
            }
            done.push(r);
        }
        for (x0, x1) in row {
            next_open.push(Rect::new(x0, ys[j], x1, ys[j + 1]));
        }
        open = next_open;
    }
    done.extend(open);
    done.sort();
    done
}

/// True when `r` lies inside the union of `by` (edges may coincide). Empty rectangles are covered.
pub fn covered(r: &Rect, by: &[Rect]) -> bool {
    difference(std::slice::from_ref(r), by).is_empty()
}

#[cfg(test)]
mod tests {
    use super::*;

    fn area(v: &[Rect]) -> i64 {
        v.iter().map(|r| r.width() * r.height()).sum()
    }

    #[test]
    fn difference_basics() {
        let a = [Rect::new(0, 0, 100, 100)];
        assert_eq!(difference(&a, &[]), vec![Rect::new(0, 0, 100, 100)]);
        assert!(difference(&a, &[Rect::new(-1, -1, 101, 101)]).is_empty());
        let d = difference(&a, &[Rect::new(40, 40, 60, 60)]);
        assert_eq!(area(&d), 100 * 100 - 400);
        for x in &d {
            assert!(!x.overlaps(&Rect::new(40, 40, 60, 60)));
        }
        // Union of two rects covers a rect straddling both.
        assert!(covered(&Rect::new(10, 10, 190, 20), &[Rect::new(0, 0, 100, 30), Rect::new(100, 0, 200, 30)]));
        assert!(!covered(&Rect::new(10, 10, 190, 20), &[Rect::new(0, 0, 100, 30), Rect::new(101, 0, 200, 30)]));
        // Overlapping inputs are merged: one rectangle.
        assert_eq!(difference(&[Rect::new(0, 0, 10, 10), Rect::new(0, 5, 10, 20)], &[]), vec![Rect::new(0, 0, 10, 20)]);
    }

    #[test]
    fn difference_random_matches_point_sampling() {
        let mut s: u64 = 12345;
        let mut rnd = |n: i64| {
            s ^= s << 13;
            s ^= s >> 7;
            s ^= s << 17;
            (s % n as u64) as i64
        };
        for _ in 0..200 {
            let mut mk = |k| -> Vec<Rect> {
                (0..k).map(|_| Rect::new(rnd(40), rnd(40), rnd(40), rnd(40))).collect()
            };
            let a = mk(4);
            let b = mk(3);
            let d = difference(&a, &b);
            for x in 0..40 {
                for y in 0..40 {
                    let c = Rect::new(x, y, x + 1, y + 1);
                    let want = a.iter().any(|r| r.contains(&c)) && !b.iter().any(|r| r.contains(&c));
                    let have = d.iter().filter(|r| r.contains(&c)).count();
                    assert_eq!(have, want as usize, "cell {x},{y} a={a:?} b={b:?} d={d:?}");
                }
            }
        }
    }
}
