// gm/ID plots of the tables

use std::path::{Path, PathBuf};

use plotters::prelude::*;
use plotters::style::{register_font, FontStyle};

use crate::tables::{GmIdTable, TableError};
use crate::units::Volt;

/// Font that the plots are lettered in; Debian's fonts-dejavu-core.
pub const FONT: &str = "/usr/share/fonts/truetype/dejavu/DejaVuSans.ttf";

/// One curve: a corner's name and its table.
pub struct Curve<'a> {
    pub corner: &'a str,
    pub table: &'a GmIdTable,
}

fn failed(path: &Path, message: impl ToString) -> TableError {
    TableError::Io {
        path: path.to_path_buf(),
        message: message.to_string(),
    }
}

/// Load the lettering font once for the whole process.
pub fn load_font() -> Result<(), TableError> {
    let path = Path::new(FONT);
    let bytes = std::fs::read(path).map_err(|error| failed(path, error))?;
    register_font(
        "sans-serif",
        FontStyle::Normal,
        Box::leak(bytes.into_boxed_slice()),
    )
    .map_err(|_| failed(path, "not a font that plotters can read"))
}

/// The points of one curve at one VDS: ID/W against gm/ID, where the
/// drain current is above 1 pA/um.
pub fn curve_points(table: &GmIdTable, vds: Volt) -> Result<Vec<(f64, f64)>, TableError> {
    let mut points = Vec::new();
    for &vgs in &table.vgs {
        let point = table.at(Volt(vgs), vds)?;
        if point.id_w > 1e-12 {
            points.push((point.id_w, point.gm_id));
        }
    }
    Ok(points)
}

/// The least and greatest ID/W and the greatest gm/ID over every curve.
fn extents(series: &[(&str, Vec<(f64, f64)>)]) -> (f64, f64, f64) {
    let all = || series.iter().flat_map(|(_, points)| points.iter());
    (
        all().map(|&(x, _)| x).fold(f64::INFINITY, f64::min),
        all().map(|&(x, _)| x).fold(0.0, f64::max),
        all().map(|&(_, y)| y).fold(0.0, f64::max),
    )
}

/// Plot gm/ID against ID/W of one device at every corner, at one length and VDS.
pub fn gm_id_plot(
    path: &Path,
    title: &str,
    caption: &str,
    curves: &[Curve],
    vds: Volt,
) -> Result<PathBuf, TableError> {
    let colours = [BLUE, RED, GREEN, MAGENTA, BLACK];
    let mut series = Vec::new();
    for curve in curves {
        series.push((curve.corner, curve_points(curve.table, vds)?));
    }
    if series.iter().any(|(_, points)| points.is_empty()) {
        return Err(failed(path, "a curve has no points above 1 pA/um"));
    }
    let (least_current, most_current, highest) = extents(&series);

    let draw = || -> Result<(), Box<dyn std::error::Error>> {
        let root = BitMapBackend::new(path, (900, 640)).into_drawing_area();
        root.fill(&WHITE)?;
        let (plot_area, footer) = root.split_vertically(600);
        let mut chart = ChartBuilder::on(&plot_area)
            .caption(title, ("sans-serif", 24))
            .margin(16)
            .x_label_area_size(50)
            .y_label_area_size(60)
            .build_cartesian_2d(
                (least_current..most_current * 1.5).log_scale(),
                0.0..(highest * 1.1).ceil(),
            )?;
        chart
            .configure_mesh()
            .x_desc("ID/W (A/um)")
            .y_desc("gm/ID (1/V)")
            .x_label_formatter(&|x| format!("{x:.0e}"))
            .label_style(("sans-serif", 16))
            .draw()?;
        for (index, (corner, points)) in series.iter().enumerate() {
            let colour = colours[index % colours.len()];
            chart
                .draw_series(LineSeries::new(
                    points.iter().copied(),
                    colour.stroke_width(2),
                ))?
                .label(*corner)
                .legend(move |(x, y)| {
                    PathElement::new(vec![(x, y), (x + 24, y)], colour.stroke_width(2))
                });
        }
        chart
            .configure_series_labels()
            .background_style(WHITE.mix(0.9))
            .border_style(BLACK)
            .label_font(("sans-serif", 16))
            .position(SeriesLabelPosition::UpperRight)
            .draw()?;
        footer.draw(&Text::new(caption, (16, 10), ("sans-serif", 15)))?;
        root.present()?;
        Ok(())
    };
    draw().map_err(|error| failed(path, error))?;
    Ok(path.to_path_buf())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn the_axes_span_every_curve_in_either_order() {
        let low = ("tt", vec![(1e-9, 30.0), (1e-6, 10.0)]);
        let high = ("ff_cold", vec![(1e-10, 35.0), (1e-5, 5.0)]);
        let wanted = (1e-10, 1e-5, 35.0);
        assert_eq!(extents(&[low.clone(), high.clone()]), wanted);
        assert_eq!(extents(&[high, low]), wanted);
    }
}
