// Drawn shapes as regions

use std::collections::HashMap;

use formats::{GdsLayer, Shape};
use geometry::{Polygon, Rect, Region};

use crate::InputError;

/// The shapes of one structure merged into a region for each layer.
///
/// A polygon that cannot be read as a rectilinear outline is an error naming the structure and layer.
pub fn layer_regions(
    structure: &str,
    shapes: &[(GdsLayer, Shape)],
) -> Result<HashMap<GdsLayer, Region>, InputError> {
    let mut rects: HashMap<GdsLayer, Vec<Rect>> = HashMap::new();
    for (layer, shape) in shapes {
        let entry = rects.entry(*layer).or_default();
        match shape {
            Shape::Rect(rect) => entry.push(*rect),
            Shape::Polygon(points) => {
                let region =
                    Region::from_polygon(&Polygon::new(points.clone())).map_err(|error| {
                        InputError(format!(
                            "{structure}: a polygon on {layer} cannot be read: {error}"
                        ))
                    })?;
                entry.extend(region.rects());
            }
        }
    }
    Ok(rects
        .into_iter()
        .map(|(layer, rects)| (layer, Region::from_rects(rects)))
        .collect())
}
