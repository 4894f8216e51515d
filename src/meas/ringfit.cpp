#include "meas/ringfit.hpp"

#include <Eigen/Dense>
#include <cmath>

#include "meas/wave.hpp"

namespace meas {

double RingFit::at(double vtail, double vbp) const
{
    const double dvt = vtail - vtail0;
    return f0 + a1 * dvt + a2 * dvt * dvt + b * (vbp - vbp0);
}

RingFit fit_ring(const std::vector<RingPoint>& points)
{
    if (points.size() < 5)
        throw MeasError("the ring fit needs at least 5 points");
    const RingPoint& anchor = points.front();
    Eigen::MatrixXd a(points.size() - 1, 3);
    Eigen::VectorXd f(points.size() - 1);
    for (std::size_t i = 1; i < points.size(); ++i) {
        const double dvt = points[i].vtail - anchor.vtail;
        a.row(i - 1) << dvt, dvt * dvt, points[i].vbp - anchor.vbp;
        f(i - 1) = points[i].freq - anchor.freq;
    }
    Eigen::JacobiSVD<Eigen::MatrixXd> svd(a, Eigen::ComputeThinU | Eigen::ComputeThinV);
    const auto& s = svd.singularValues();
    if (s(s.size() - 1) < 1e-9 * s(0))
        throw MeasError("the ring fit's points do not separate vtail from vbp");
    const Eigen::VectorXd c = svd.solve(f);
    return {anchor.vtail, anchor.vbp, anchor.freq, c(0), c(1), c(2)};
}

}
