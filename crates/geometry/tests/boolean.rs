// Region boolean operations

use geometry::{Point, Rect, Region};

fn region(rects: &[Rect]) -> Region {
    Region::from_rects(rects.iter().copied())
}

fn square() -> Rect {
    Rect::new(0, 0, 100, 100)
}

/// Expected results of one pair: union, intersection, a - b, b - a, xor.
struct Case {
    name: &'static str,
    first: Vec<Rect>,
    second: Vec<Rect>,
    union: Vec<Rect>,
    intersection: Vec<Rect>,
    first_minus_second: Vec<Rect>,
    second_minus_first: Vec<Rect>,
    xor: Vec<Rect>,
}

fn check(case: &Case) {
    let a = region(&case.first);
    let b = region(&case.second);
    let expect = |rects: &[Rect]| region(rects);

    assert_eq!(a.union(&b), expect(&case.union), "{}: a | b", case.name);
    assert_eq!(b.union(&a), expect(&case.union), "{}: b | a", case.name);
    assert_eq!(
        a.intersection(&b),
        expect(&case.intersection),
        "{}: a & b",
        case.name
    );
    assert_eq!(
        b.intersection(&a),
        expect(&case.intersection),
        "{}: b & a",
        case.name
    );
    assert_eq!(
        a.difference(&b),
        expect(&case.first_minus_second),
        "{}: a - b",
        case.name
    );
    assert_eq!(
        b.difference(&a),
        expect(&case.second_minus_first),
        "{}: b - a",
        case.name
    );
    assert_eq!(a.xor(&b), expect(&case.xor), "{}: a ^ b", case.name);
    assert_eq!(b.xor(&a), expect(&case.xor), "{}: b ^ a", case.name);

    // Check areas against inclusion and exclusion
    let overlap = a.intersection(&b).area();
    assert_eq!(
        a.union(&b).area(),
        a.area() + b.area() - overlap,
        "{}: union area",
        case.name
    );
    assert_eq!(
        a.xor(&b).area(),
        a.area() + b.area() - 2 * overlap,
        "{}: xor area",
        case.name
    );
}

#[test]
fn touching_at_an_edge() {
    let other = Rect::new(100, 0, 200, 100);
    check(&Case {
        name: "edge",
        first: vec![square()],
        second: vec![other],
        union: vec![Rect::new(0, 0, 200, 100)],
        intersection: vec![],
        first_minus_second: vec![square()],
        second_minus_first: vec![other],
        xor: vec![Rect::new(0, 0, 200, 100)],
    });
    assert_eq!(
        region(&[square()]).union(&region(&[other])).rects(),
        vec![Rect::new(0, 0, 200, 100)]
    );
}

#[test]
fn touching_at_a_corner_only() {
    let other = Rect::new(100, 100, 200, 200);
    check(&Case {
        name: "corner",
        first: vec![square()],
        second: vec![other],
        union: vec![square(), other],
        intersection: vec![],
        first_minus_second: vec![square()],
        second_minus_first: vec![other],
        xor: vec![square(), other],
    });
    assert_eq!(region(&[square(), other]).rects(), vec![square(), other]);
}

#[test]
fn overlapping_by_one_nanometre() {
    let other = Rect::new(99, 0, 199, 100);
    check(&Case {
        name: "overlap 1 nm",
        first: vec![square()],
        second: vec![other],
        union: vec![Rect::new(0, 0, 199, 100)],
        intersection: vec![Rect::new(99, 0, 100, 100)],
        first_minus_second: vec![Rect::new(0, 0, 99, 100)],
        second_minus_first: vec![Rect::new(100, 0, 199, 100)],
        xor: vec![Rect::new(0, 0, 99, 100), Rect::new(100, 0, 199, 100)],
    });
    assert_eq!(
        region(&[square()]).intersection(&region(&[other])).area(),
        100
    );
}

#[test]
fn apart_by_one_nanometre() {
    let other = Rect::new(101, 0, 201, 100);
    check(&Case {
        name: "apart 1 nm",
        first: vec![square()],
        second: vec![other],
        union: vec![square(), other],
        intersection: vec![],
        first_minus_second: vec![square()],
        second_minus_first: vec![other],
        xor: vec![square(), other],
    });
    assert_eq!(
        region(&[square()]).union(&region(&[other])).rects().len(),
        2
    );
}

#[test]
fn identical() {
    check(&Case {
        name: "identical",
        first: vec![square()],
        second: vec![square()],
        union: vec![square()],
        intersection: vec![square()],
        first_minus_second: vec![],
        second_minus_first: vec![],
        xor: vec![],
    });
}

#[test]
fn one_inside_the_other() {
    let inner = Rect::new(25, 25, 75, 75);
    let ring = vec![
        Rect::new(0, 0, 100, 25),
        Rect::new(0, 25, 25, 75),
        Rect::new(75, 25, 100, 75),
        Rect::new(0, 75, 100, 100),
    ];
    check(&Case {
        name: "inside",
        first: vec![square()],
        second: vec![inner],
        union: vec![square()],
        intersection: vec![inner],
        first_minus_second: ring.clone(),
        second_minus_first: vec![],
        xor: ring.clone(),
    });
    let hole = region(&[square()]).difference(&region(&[inner]));
    assert_eq!(hole.area(), 7500);
    assert_eq!(hole.rects(), ring);
}

#[test]
fn unequal_partial_overlap() {
    let other = Rect::new(50, 20, 150, 60);
    let first_only = vec![
        Rect::new(0, 0, 100, 20),
        Rect::new(0, 20, 50, 60),
        Rect::new(0, 60, 100, 100),
    ];
    let second_only = vec![Rect::new(100, 20, 150, 60)];
    check(&Case {
        name: "partial",
        first: vec![square()],
        second: vec![other],
        union: vec![square(), Rect::new(100, 20, 150, 60)],
        intersection: vec![Rect::new(50, 20, 100, 60)],
        first_minus_second: first_only.clone(),
        second_minus_first: second_only.clone(),
        xor: [first_only.clone(), second_only].concat(),
    });

    // Check the slab layout of the union directly
    let union = region(&[square()]).union(&region(&[other]));
    assert_eq!(
        union.rects(),
        vec![
            Rect::new(0, 0, 100, 20),
            Rect::new(0, 20, 150, 60),
            Rect::new(0, 60, 100, 100)
        ]
    );
    assert_eq!(
        region(&[square()]).difference(&region(&[other])).rects(),
        first_only
    );
}

#[test]
fn empty_input_on_either_side() {
    check(&Case {
        name: "empty second",
        first: vec![square()],
        second: vec![],
        union: vec![square()],
        intersection: vec![],
        first_minus_second: vec![square()],
        second_minus_first: vec![],
        xor: vec![square()],
    });
    check(&Case {
        name: "empty first",
        first: vec![],
        second: vec![square()],
        union: vec![square()],
        intersection: vec![],
        first_minus_second: vec![],
        second_minus_first: vec![square()],
        xor: vec![square()],
    });
    let empty = Region::new();
    assert!(empty.union(&empty).is_empty());
    assert!(empty.difference(&empty).is_empty());
}

#[test]
fn touching_rectangles_merge_into_one_slab() {
    let side_by_side = region(&[Rect::new(0, 0, 50, 100), Rect::new(50, 0, 100, 100)]);
    assert_eq!(side_by_side, Region::from_rect(square()));
    assert_eq!(side_by_side.rects(), vec![square()]);

    let stacked = region(&[Rect::new(0, 0, 100, 50), Rect::new(0, 50, 100, 100)]);
    assert_eq!(stacked, Region::from_rect(square()));
    assert_eq!(stacked.rects(), vec![square()]);

    let quarters = region(&[
        Rect::new(0, 50, 50, 100),
        Rect::new(50, 0, 100, 50),
        Rect::new(0, 0, 50, 50),
        Rect::new(50, 50, 100, 100),
    ]);
    assert_eq!(quarters.rects(), vec![square()]);
}

#[test]
fn empty_rectangles_are_ignored() {
    let with_empty = region(&[
        square(),
        Rect::new(200, 0, 200, 100),
        Rect::new(0, 300, 50, 300),
    ]);
    assert_eq!(with_empty, Region::from_rect(square()));
    assert!(region(&[Rect::new(5, 5, 5, 5)]).is_empty());
}

#[test]
fn queries() {
    let shape = region(&[Rect::new(0, 0, 200, 100), Rect::new(0, 100, 100, 200)]);
    assert_eq!(shape.area(), 30_000);
    assert_eq!(shape.bbox(), Some(Rect::new(0, 0, 200, 200)));
    assert_eq!(Region::new().bbox(), None);
    assert!(shape.contains_point(Point::new(150, 50)));
    assert!(shape.contains_point(Point::new(200, 100)));
    assert!(!shape.contains_point(Point::new(150, 150)));
    assert!(!shape.contains_point(Point::new(201, 50)));

    assert!(shape.covers(&Region::from_rect(Rect::new(10, 10, 190, 90))));
    assert!(!shape.covers(&Region::from_rect(Rect::new(10, 10, 190, 101))));
    assert!(shape.covers(&Region::new()));
    assert!(!Region::new().covers(&shape));
}

#[test]
fn transforms() {
    let shape = region(&[Rect::new(0, 0, 200, 100), Rect::new(0, 100, 100, 200)]);
    assert_eq!(
        shape.translated(10, -20),
        region(&[Rect::new(10, -20, 210, 80), Rect::new(10, 80, 110, 180)])
    );
    assert_eq!(
        shape.mirrored_x(0),
        region(&[Rect::new(-200, 0, 0, 100), Rect::new(-100, 100, 0, 200)])
    );
    assert_eq!(
        shape.mirrored_y(50),
        region(&[Rect::new(0, 0, 200, 100), Rect::new(0, -100, 100, 0)])
    );
    assert_eq!(shape.mirrored_x(30).mirrored_x(30), shape);
    assert_eq!(shape.mirrored_y(-7).mirrored_y(-7), shape);
}

/// A small xorshift generator so that the cases repeat from a fixed seed.
struct Xorshift(u64);

impl Xorshift {
    fn next(&mut self) -> u64 {
        self.0 ^= self.0 << 13;
        self.0 ^= self.0 >> 7;
        self.0 ^= self.0 << 17;
        self.0
    }

    fn below(&mut self, limit: i64) -> i64 {
        (self.next() % limit as u64) as i64
    }
}

fn random_rects(random: &mut Xorshift, count: usize) -> Vec<Rect> {
    (0..count)
        .map(|_| {
            let x = random.below(12);
            let y = random.below(12);
            Rect::new(x, y, x + 1 + random.below(4), y + 1 + random.below(4))
        })
        .collect()
}

/// True when the unit cell with lower left corner (x, y) lies in one of the rectangles.
fn cell_in(rects: &[Rect], x: i64, y: i64) -> bool {
    rects
        .iter()
        .any(|r| r.left <= x && x < r.right && r.bottom <= y && y < r.top)
}

type Operation = fn(&Region, &Region) -> Region;
type Rule = fn(bool, bool) -> bool;

#[test]
fn random_sets_match_a_unit_grid() {
    let operations: [(&str, Operation, Rule); 4] = [
        ("union", Region::union, |a, b| a || b),
        ("intersection", Region::intersection, |a, b| a && b),
        ("difference", Region::difference, |a, b| a && !b),
        ("xor", Region::xor, |a, b| a != b),
    ];
    let mut random = Xorshift(0x9e37_79b9_7f4a_7c15);
    for round in 0..200 {
        let first = random_rects(&mut random, 6);
        let second = random_rects(&mut random, 6);
        let (a, b) = (region(&first), region(&second));
        for (name, operation, rule) in operations {
            let result = operation(&a, &b);

            // Rebuild the expected region from unit cells
            let mut cells = Vec::new();
            for x in 0..16 {
                for y in 0..16 {
                    if rule(cell_in(&first, x, y), cell_in(&second, x, y)) {
                        cells.push(Rect::new(x, y, x + 1, y + 1));
                    }
                }
            }
            assert_eq!(
                result,
                region(&cells),
                "round {round}: {name} of {first:?} and {second:?}"
            );
        }
    }
}
