#include "meas/wave.hpp"

#include <cerrno>
#include <charconv>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <sstream>

namespace meas {

namespace {

std::vector<std::string> split(const std::string& line)
{
    std::vector<std::string> tokens;
    std::istringstream stream(line);
    std::string token;
    while (stream >> token)
        tokens.push_back(token);
    return tokens;
}

bool is_space(char c)
{
    return c == ' ' || c == '\t' || c == '\r' || c == '\n' || c == '\f' || c == '\v';
}

// numbers of one row, false on a token that is not a whole finite number
bool parse_row(const std::string& line, std::vector<double>& row, std::string& bad_token)
{
    row.clear();
    const char* cursor = line.c_str();
    while (true) {
        while (is_space(*cursor))
            ++cursor;
        if (*cursor == '\0')
            return true;
        const char* token_end = cursor;
        while (*token_end != '\0' && !is_space(*token_end))
            ++token_end;

        double value = 0.0;
        const char* first = *cursor == '+' ? cursor + 1 : cursor;
        const auto [end, status] = std::from_chars(first, token_end, value);
        if (end != token_end || status != std::errc() || !std::isfinite(value)) {
            bad_token.assign(cursor, token_end);
            return false;
        }
        row.push_back(value);
        cursor = token_end;
    }
}

bool parse_number(const std::string& token, double& value)
{
    const char* begin = token.c_str();
    char* end = nullptr;
    errno = 0;
    value = std::strtod(begin, &end);
    return end != begin && *end == '\0' && errno != ERANGE && std::isfinite(value);
}

}

const std::vector<double>& Wave::column(const std::string& name) const
{
    const std::vector<double>* found = nullptr;
    for (std::size_t i = 0; i < names.size(); ++i) {
        if (names[i] != name)
            continue;
        if (found)
            throw MeasError("column '" + name + "' appears more than once");
        found = &columns[i];
    }
    if (found)
        return *found;

    std::string known;
    for (const auto& other : names)
        known += " " + other;
    throw MeasError("no column '" + name + "' (columns:" + known + ")");
}

Wave read_wave(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw MeasError("cannot open wave file '" + path + "'");

    Wave wave;
    std::string line;
    std::size_t line_number = 0;
    std::vector<std::string> header;
    while (header.empty() && std::getline(file, line)) {
        ++line_number;
        header = split(line);
    }

    // header
    double number = 0.0;
    if (header.empty())
        throw MeasError(path + ": empty file, no header line");
    if (parse_number(header[0], number))
        throw MeasError(path + ":" + std::to_string(line_number)
                        + ": no header line (write with set wr_vecnames)");
    if (header.size() < 2)
        throw MeasError(path + ":" + std::to_string(line_number) + ": header names no signal column");
    wave.scale = header[0];
    wave.names.assign(header.begin() + 1, header.end());
    wave.columns.resize(wave.names.size());

    // rows
    std::vector<double> row;
    std::string bad_token;
    while (std::getline(file, line)) {
        ++line_number;
        const auto where = [&] { return path + ":" + std::to_string(line_number) + ": "; };
        if (!parse_row(line, row, bad_token))
            throw MeasError(where() + "'" + bad_token + "' is not a finite number");
        if (row.empty())
            continue;
        if (row.size() != header.size())
            throw MeasError(where() + std::to_string(row.size()) + " fields, header has "
                            + std::to_string(header.size()));

        // ngspice prints a breakpoint's time twice at its printed precision, so equal times pass
        if (!wave.time.empty() && row[0] < wave.time.back())
            throw MeasError(where() + wave.scale + " goes backwards");
        wave.time.push_back(row[0]);
        for (std::size_t i = 1; i < row.size(); ++i)
            wave.columns[i - 1].push_back(row[i]);
    }
    if (file.bad())
        throw MeasError(path + ": read error");
    if (wave.time.size() < 2)
        throw MeasError(path + ": fewer than 2 data rows");
    return wave;
}

void write_wave(const Wave& wave, const std::string& path)
{
    std::FILE* file = std::fopen(path.c_str(), "w");
    if (!file)
        throw MeasError("cannot write '" + path + "'");

    std::fprintf(file, " %-15s", wave.scale.c_str());
    for (const auto& name : wave.names)
        std::fprintf(file, " %-15s", name.c_str());
    std::fprintf(file, "\n");
    for (std::size_t row = 0; row < wave.time.size(); ++row) {
        std::fprintf(file, " %.8e", wave.time[row]);
        for (const auto& column : wave.columns)
            std::fprintf(file, "  %.8e", column[row]);
        std::fprintf(file, "\n");
    }
    if (std::fclose(file) != 0)
        throw MeasError("cannot write '" + path + "'");
}

}
