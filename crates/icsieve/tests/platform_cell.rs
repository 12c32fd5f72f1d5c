// icsieve abut on a cell of the flow's sky130hs platform

mod common;

use std::path::{Path, PathBuf};

use common::{abut_file, scratch, write_cells, Run};
use formats::{Cell, GdsLayer, Shape};
use geometry::Rect;

const CELL: &str = "sky130_fd_sc_hs__o21ai_1";
const NWELL: GdsLayer = GdsLayer::new(64, 20);

fn platform() -> PathBuf {
    let flow = std::env::var("FLOW_HOME").expect("FLOW_HOME must be set");
    PathBuf::from(flow).join("platforms/sky130hs")
}

/// The cell flattened, with its nwell's left edge moved right by `inward` nm.
fn o21ai(inward: i64) -> Cell {
    let file = formats::read_gds(&platform().join("gds/sky130_fd_sc_hs.gds")).unwrap();
    let (index, _) = file
        .cells_named(CELL)
        .next()
        .expect("the platform's GDS holds o21ai_1");
    let mut cell = Cell::new(CELL);
    let mut wells = 0;
    for (layer, shape) in file.flattened(index).unwrap() {
        if layer != NWELL {
            cell.shapes.push((layer, shape));
            continue;
        }
        let bounds = match &shape {
            Shape::Rect(rect) => *rect,
            Shape::Polygon(points) => {
                assert_eq!(
                    points.len(),
                    4,
                    "o21ai_1's nwell is a rectangle: {points:?}"
                );
                let xs = points.iter().map(|point| point.x);
                let ys = points.iter().map(|point| point.y);
                Rect::new(
                    xs.clone().min().unwrap(),
                    ys.clone().min().unwrap(),
                    xs.max().unwrap(),
                    ys.max().unwrap(),
                )
            }
        };
        cell.add_rect(
            NWELL,
            Rect::new(
                bounds.left + inward,
                bounds.bottom,
                bounds.right,
                bounds.top,
            ),
        );
        wells += 1;
    }
    assert_eq!(wells, 1, "o21ai_1 has one nwell shape");
    cell
}

fn abut(folder: &Path, cell: Cell) -> Run {
    let gds = folder.join("o21ai_1.gds");
    write_cells(&gds, &[cell]);
    let cells = folder.join("cells.toml");
    std::fs::write(&cells, format!("# one cell\n[[cell]]\nname = \"{CELL}\"\n")).unwrap();
    let site_lef = platform().join("lef/sky130_fd_sc_hs.tlef");
    abut_file(&gds, &cells, "unit", &site_lef, &[])
}

#[test]
fn o21ai_1_with_its_nwell_moved_in_meets_its_rotated_copy_in_a_neck() {
    let run = abut(&scratch("platform-o21ai"), o21ai(0));
    assert_eq!(run.status, 0, "{}", run.stdout);

    // Four sites apart the nwells overlap by 0.690 um and by 0.380 um across the rail
    let run = abut(&scratch("platform-o21ai-moved"), o21ai(85));
    assert_eq!(run.status, 1, "{}", run.stderr);
    assert_eq!(
        run.lines(),
        [format!("{CELL}/{CELL} N/S -1.920 (0.000, 3.330): nwell.1: nwell 0.787 um wide at the top rail, needs 0.840 um; narrowed by {CELL} nwell at its top edge and {CELL} nwell at its top edge")]
    );
}
